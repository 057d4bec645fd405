relax_osc block testbench
* ==============================================================================
* osc_relax.sp  one oscillator channel from the mirror bank
* ==============================================================================

VDD   VDDA 0 {vdd}
VDDO  VDDO 0 {vdd}
VREFS VREFS 0 0.5
RREF  VREFS VREF 10k
VEN   ENS  0 PWL(0 0 1u 0 1.1u {vdd})
REN   ENS  EN 10k
IBP   IBP  0 25n
IBV   IBV  0 25n

XBANK VDDA 0 IBP IBV EN RAMP CMP RAMP_V CMP_V mirror_bank
XDUT  VDDO 0 VREF EN RAMP CMP OUT relax_osc
XLV   VDDA 0 VREF EN RAMP_V CMP_V OUT_V relax_osc
CL    OUT 0 3f
CLV   OUT_V 0 3f

.options reltol=1e-4
.control
save v(out) v(ramp) v(xdut.vrl) i(vdd) i(vddo)
tran 2n 180u 0 10n
meas tran t1 when v(ramp)=0.25 fall=1 td=70u
meas tran t2 when v(ramp)=0.25 fall=7 td=70u
let period_us = (t2-t1)/6*1e6
let f_khz = 1e3/period_us
meas tran ramp_peak max v(ramp) from=t1 to=t2
meas tran ramp_min min v(ramp) from=t1 to=t2
* timed from VREF, or from just below the peak where the offset trips first
let trip_level_v = 0.5
if ramp_peak < 0.502
  let trip_level_v = ramp_peak - 0.002
end
meas tran tc when v(ramp)=$&trip_level_v rise=1 td=$&t1
meas tran tr when v(ramp)=0.25 fall=1 td=$&tc
* trip and reset only, from the ramp at VREF to the ramp half discharged
let trip_reset_us = (tr-tc)*1e6
meas tran tp1 when v(out)=0.9 rise=1 td=$&t1
meas tran tp2 when v(out)=0.9 fall=1 td=$&tp1
let pulse_ns = (tp2-tp1)*1e9
meas tran idd avg i(vddo) from=t1 to=t2
let i_osc_na = -idd*1e9
print period_us f_khz ramp_peak ramp_min trip_reset_us pulse_ns i_osc_na
wrdata osc.txt v(out)
.endc
.end
