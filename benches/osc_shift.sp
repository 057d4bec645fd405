oscillator channels with every NMOS threshold raised by 40 mV
* ==============================================================================
* osc_shift.sp  oscillator channels, every NMOS at +40 mV
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, one per block for the current split
* ------------------------------------------------------------------------------
VBANK VDDB  0 {vdd}
VOSCP VDDP  0 {vdd}
VOSCV VDDV  0 {vdd}
VBUF  VDDO  0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
VREFS VREFS 0 0.5
RREF  VREFS VREF 10k
VEN   ENS   0 PWL(0 0 2u 0 2.02u {vdd} 380u {vdd} 380.02u 0)
REN   ENS   EN 10k
IBP   IBP   0 25n
IBV   IBV   0 25n

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
XBANK VDDB 0 IBP IBV EN RAMP_P CMP_P RAMP_V CMP_V mirror_bank
XOSCP VDDP 0 VREF EN RAMP_P CMP_P OSC_P relax_osc
XOSCV VDDV 0 VREF EN RAMP_V CMP_V OSC_V relax_osc
XBUFP VDDO 0 EN OSC_P OUT_P out_buffer
XBUFV VDDO 0 EN OSC_V OUT_V out_buffer
CLP   OUT_P 0 5f
CLV   OUT_V 0 5f

.options reltol=1e-4
.control
* every NMOS delvto read as evaluated and raised by 40 mV, listed from the netlist
let dv_before = @m.xoscp.xn2.msky130_fd_pr__nfet_01v8_lvt[delvto]
shell PYTHONPATH=$ROOT python3 -m benches.shift $ROOT/benches/osc_shift.sp 0.04
source shift.ngs
let dv_after = @m.xoscp.xn2.msky130_fd_pr__nfet_01v8_lvt[delvto]
let shift_check_mv = (dv_after - dv_before)*1e3
print shift_check_mv nmos_shifted
save v(ramp_p) v(ramp_v) v(out_p) v(out_v) v(osc_p) v(osc_v) i(vbank) i(voscp) i(voscv) i(vbuf)
tran 2n 410u 0 10n

* window of 20 periods after 80 us of settling
meas tran tp0 when v(ramp_p)=0.25 fall=1 td=80u
meas tran tp1 when v(ramp_p)=0.25 fall=21 td=80u
meas tran tv0 when v(ramp_v)=0.25 fall=1 td=80u
meas tran tv1 when v(ramp_v)=0.25 fall=21 td=80u
let period_p_us = (tp1-tp0)/20*1e6
let period_v_us = (tv1-tv0)/20*1e6
let f_p_khz = 1e3/period_p_us
let f_v_khz = 1e3/period_v_us

* the same periods at the buffer outputs
meas tran bp0 when v(out_p)=0.9 rise=1 td=$&tp0
meas tran bp1 when v(out_p)=0.9 rise=21 td=$&tp0
meas tran bv0 when v(out_v)=0.9 rise=1 td=$&tv0
meas tran bv1 when v(out_v)=0.9 rise=21 td=$&tv0
let f_out_p_khz = 20e-3/(bp1-bp0)
let f_out_v_khz = 20e-3/(bv1-bv0)
meas tran out_p_high_v max v(out_p) from=$&tp0 to=$&tp1

* ramp slope from 0.1 to 0.4 V gives I/C, so delta counts every delay
meas tran ta_p when v(ramp_p)=0.1 rise=1 td=$&tp0
meas tran tb_p when v(ramp_p)=0.4 rise=1 td=$&tp0
meas tran ta_v when v(ramp_v)=0.1 rise=1 td=$&tv0
meas tran tb_v when v(ramp_v)=0.4 rise=1 td=$&tv0
let ideal_p_us = 0.5*(tb_p-ta_p)/0.3*1e6
let ideal_v_us = 0.5*(tb_v-ta_v)/0.3*1e6
let delta_p_pct = (period_p_us/ideal_p_us - 1)*100
let delta_v_pct = (period_v_us/ideal_v_us - 1)*100
let td_p_us = period_p_us - ideal_p_us
let td_v_us = period_v_us - ideal_v_us
* The trip is timed from VREF, or from just below the ramp's peak where the
* comparator's offset trips it before the ramp reaches VREF (fs, 1.62 V, 70 C).
meas tran ramp_peak_p_v max v(ramp_p) from=$&tp0 to=$&tp1
let trip_level_v = 0.5
if ramp_peak_p_v < 0.502
  let trip_level_v = ramp_peak_p_v - 0.002
end
meas tran tx_p when v(ramp_p)=$&trip_level_v rise=1 td=$&tp0
meas tran to_p when v(osc_p)=0.9 rise=1 td=$&tx_p
meas tran tf_p when v(osc_p)=0.9 fall=1 td=$&to_p
let trip_p_ns = (to_p-tx_p)*1e9
let pulse_p_ns = (tf_p-to_p)*1e9
meas tran ramp_peak_v_v max v(ramp_v) from=$&tv0 to=$&tv1
meas tran ramp_min_p min v(ramp_p) from=$&tp0 to=$&tp1
let ramp_min_p_mv = ramp_min_p*1e3

* supply current with EN high, over the P window
meas tran q_bank integ i(vbank) from=$&tp0 to=$&tp1
meas tran q_oscp integ i(voscp) from=$&tp0 to=$&tp1
meas tran q_oscv integ i(voscv) from=$&tp0 to=$&tp1
meas tran q_buf  integ i(vbuf)  from=$&tp0 to=$&tp1
let span = tp1 - tp0
let i_bank_na = -q_bank/span*1e9
let i_osc_p_na = -q_oscp/span*1e9
let i_osc_v_na = -q_oscv/span*1e9
let i_buf_na = -q_buf/span*1e9
let iavg_ua = (i_bank_na + i_osc_p_na + i_osc_v_na + i_buf_na)*1e-3

* EN low: levels and idle current, 20 us after the edge
meas tran out_p_off_v avg v(out_p) from=400u to=410u
meas tran out_v_off_v avg v(out_v) from=400u to=410u
meas tran q_idle_bank integ i(vbank) from=400u to=410u
meas tran q_idle_oscp integ i(voscp) from=400u to=410u
meas tran q_idle_oscv integ i(voscv) from=400u to=410u
meas tran q_idle_buf  integ i(vbuf)  from=400u to=410u
* the 50 nA that IBP and IBV draw through the input diodes is the references' own
let iidle_total_na = -(q_idle_bank + q_idle_oscp + q_idle_oscv + q_idle_buf)/10u*1e9
let iidle_na = iidle_total_na - 50

print f_p_khz f_v_khz f_out_p_khz f_out_v_khz out_p_high_v
print period_p_us period_v_us delta_p_pct delta_v_pct td_p_us td_v_us
print ramp_peak_p_v ramp_peak_v_v ramp_min_p_mv trip_p_ns pulse_p_ns
print iavg_ua i_bank_na i_osc_p_na i_osc_v_na i_buf_na
print out_p_off_v out_v_off_v iidle_na iidle_total_na
wrdata osc.txt v(out_p) v(out_v)
.endc
.end
