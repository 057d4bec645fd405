comparator kick between the oscillator channels
* ==============================================================================
* osc_kick.sp  kick of the P comparator at the V reference input
* ==============================================================================

VBANK VDDA  0 {vdd}

VREFS VREFS 0 0.5
RREF  VREFS VREF 10k
VEN   ENS   0 PWL(0 0 2u 0 2.02u {vdd})
REN   ENS   EN 10k
IBP   IBP   0 25n
IBV   IBV   0 25n

* The V channel is biased but its ramp is held at ground, so its comparator
* stays still and its reference input sees only the P channel.
XBANK VDDA 0 IBP IBV EN RAMP_P CMP_P RAMP_V CMP_V mirror_bank
XOSCP VDDA 0 VREF EN RAMP_P CMP_P OSC_P relax_osc
XOSCV VDDA 0 VREF EN RAMP_Q CMP_V OSC_V relax_osc
RHOLD RAMP_Q 0 1k
VSINK RAMP_V 0 0.25
XBUFP VDDA 0 EN OSC_P OUT_P out_buffer
XBUFV VDDA 0 EN OSC_V OUT_V out_buffer
CLP   OUT_P 0 5f
CLV   OUT_V 0 5f

.options reltol=1e-4
.control
save v(ramp_p) v(vref) v(xoscv.vrl) v(xoscp.vrl)
tran 1n 130u 0 5n
meas tran t0 when v(ramp_p)=0.25 fall=1 td=70u
meas tran t1 when v(ramp_p)=0.25 fall=5 td=70u
meas tran vrl_v_max max v(xoscv.vrl) from=$&t0 to=$&t1
meas tran vrl_v_min min v(xoscv.vrl) from=$&t0 to=$&t1
meas tran vref_max max v(vref) from=$&t0 to=$&t1
meas tran vref_min min v(vref) from=$&t0 to=$&t1
meas tran vrl_p_max max v(xoscp.vrl) from=$&t0 to=$&t1
meas tran vrl_p_min min v(xoscp.vrl) from=$&t0 to=$&t1
let kick_v_uv = (vrl_v_max - vrl_v_min)*1e6
let kick_vref_uv = (vref_max - vref_min)*1e6
let kick_own_uv = (vrl_p_max - vrl_p_min)*1e6
print kick_v_uv kick_vref_uv kick_own_uv
.endc
.end
