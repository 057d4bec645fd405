bias_core return ratios of both self-bias loops
* ==============================================================================
* loop.sp  return ratio of the PTAT and threshold reference loops
* ==============================================================================
* Each loop is opened at a gate and measured by Middlebrook's double injection.
* One AC run injects a series voltage and one a shunt current, and the return
* ratio is T = (Tv Ti - 1) / (Tv + Ti + 2). Both injections sit at 0 V DC, so the
* operating point is that of the closed reference.

* supply
vsup   vsup  0     {vdd}
rsup   vsup  vdda  10

* PTAT loop opened between the unit diode and the K side gates
xptat  vdda  0     ibp  vgn  vgk  ptat_ref_core
vinp   vgk   vgn   dc 0  ac 1
iinp   0     vgk   dc 0  ac 0

* threshold loop opened between D1 and the follower's gate
xvth   vdda  0     ibv  d1   m2g  vth_ref_core
vinv   m2g   d1    dc 0  ac 1
iinv   0     m2g   dc 0  ac 0

* closed references beside the opened ones, to check the operating point
xref   vdda  0     ibpr ibvr bias_core

* Newton otherwise wanders far enough for res_xhigh_po's voltage term to overflow
.nodeset v(vgn)=0.45 v(xptat.vcn)=0.53 v(xptat.sr)=0.065 v(xptat.vgp)={vdd - 0.5}
.nodeset v(xptat.vcp)={vdd - 1.05} v(d1)=1.0 v(xvth.g1)=0.45 v(xvth.vcn)=0.53
.nodeset v(xvth.vgp)={vdd - 0.5}

* mirror bank inputs, an lvt PMOS self-cascode diode each
xlp1   ibp   ibp   lp    vdda  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2   lp    ibp   vdda  vdda  sky130_fd_pr__pfet_01v8_lvt w=4 l=8   ad=1.16 as=1.16 pd=8.58 ps=8.58
xlv1   ibv   ibv   lv    vdda  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlv2   lv    ibv   vdda  vdda  sky130_fd_pr__pfet_01v8_lvt w=4 l=8   ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp1   ibpr  ibpr  rlp   vdda  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2   rlp   ibpr  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt w=4 l=8   ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv1   ibvr  ibvr  rlv   vdda  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrv2   rlv   ibvr  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt w=4 l=8   ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
* operating point of the opened loops against the closed ones
op
let ptat_op_shift_mv = 1e3 * (v(xptat.sr) - v(xref.xptat.xcore.sr))
let vth_op_shift_mv  = 1e3 * (v(xvth.g1) - v(xref.xvth.xcore.g1))
echo "ptat_op_shift_mv = $&ptat_op_shift_mv"
echo "vth_op_shift_mv = $&vth_op_shift_mv"

* voltage injection
ac dec 40 0.1 100meg
let tvp = -v(vgn) / v(vgk)
let tvv = -v(d1) / v(m2g)

* current injection
alter @vinp[acmag] = 0
alter @vinv[acmag] = 0
alter @iinp[acmag] = 1
alter @iinv[acmag] = 1
ac dec 40 0.1 100meg
let tip = i(vinp) / (1 - i(vinp))
let tiv = i(vinv) / (1 - i(vinv))

let tp = (ac1.tvp * tip - 1) / (ac1.tvp + tip + 2)
let tv = (ac1.tvv * tiv - 1) / (ac1.tvv + tiv + 2)
let tp_mag = mag(tp)
let tv_mag = mag(tv)
let tv_ph  = 180 / pi * cph(tv)

* PTAT loop, positive feedback, gain at 1 Hz
meas ac ptat_loop_gain find tp_mag at=1

* threshold loop, phase at unity gain
meas ac vth_dc_gain find tv_mag at=1
meas ac vth_unity_hz when tv_mag=1 fall=1
meas ac vth_phase_unity find tv_ph at=vth_unity_hz
let vth_phase_margin = 180 + vth_phase_unity
echo "vth_phase_margin_deg = $&vth_phase_margin"
.endc

.end
