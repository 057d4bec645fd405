bias_core return ratios of both self-bias loops
* ==============================================================================
* loop.sp  return ratio of the PTAT and threshold reference loops
* ==============================================================================
* Each loop is opened at a gate and measured by Middlebrook's double injection.
* One AC run injects a series voltage and one a shunt current, and the return
* ratio is T = (Tv Ti - 1) / (Tv + Ti + 2). Both injections sit at 0 V DC, so the
* operating point is that of the closed reference, which a closed copy checks by
* its output currents and loop-break pins.

* supply
vsup   vsup  0     {vdd}
rsup   vsup  vdda  10

* core with both loops opened at its loop-break pins, output currents through ammeters
xopen  vdda  0     ibp_o  ibv_o  vgn  vgk  d1  m2g  bias_core
vamp   ibp   ibp_o  0
vamv   ibv   ibv_o  0

* PTAT loop opened between the unit diode and the K side gates
vinp   vgk   vgn   dc 0  ac 1
iinp   0     vgk   dc 0  ac 0

* threshold loop opened between D1 and the follower's gate
vinv   m2g   d1    dc 0  ac 1
iinv   0     m2g   dc 0  ac 0

* closed core beside the opened one, to check the operating point
xref   vdda  0     ibpr_o  ibvr_o  vgnr  vgnr  d1r  d1r  bias_core
vampr  ibpr  ibpr_o  0
vamvr  ibvr  ibvr_o  0

* Newton otherwise wanders far enough for res_xhigh_po's voltage term to overflow
.nodeset v(vgn)=0.45 v(vgk)=0.45 v(vgnr)=0.45 v(d1)=1.0 v(m2g)=1.0 v(d1r)=1.0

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
shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/loop.sp

* operating point of the opened loops against the closed ones
op
source rails.ngs
let ptat_op_shift_pct = 100 * (i(vamp) / i(vampr) - 1)
let vth_op_shift_pct  = 100 * (i(vamv) / i(vamvr) - 1)
let ptat_op_shift_mv  = 1e3 * (v(vgn) - v(vgnr))
let vth_op_shift_mv   = 1e3 * (v(d1) - v(d1r))
echo "ptat_op_shift_pct = $&ptat_op_shift_pct"
echo "vth_op_shift_pct = $&vth_op_shift_pct"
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
