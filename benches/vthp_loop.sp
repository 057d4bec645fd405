vthp_ref return ratio of the V_SG/R loop
* ==============================================================================
* vthp_loop.sp  return ratio of the PMOS threshold reference loop
* ==============================================================================
* The loop is opened between H and the gate line HG of the sink and its twin,
* which every loop of the cell passes. Middlebrook's double injection gives
* T = (Tv Ti - 1) / (Tv + Ti + 2) from one series voltage and one shunt current
* run. Both injections sit at 0 V DC, so the operating point is that of the
* closed reference, which a closed copy checks.

.include $ROOT/cells/vthp_ref.spice

* PFET threshold shift, added to every PFET of the cell on top of its own delvto.
* A negative dvtp raises |V_TH,P|.
.param dvtp = 0
.csparam dvtp = {dvtp}

* supply and enable
vsup   vsup   0      {vdd}
rsup   vsup   vdda   10
ven    en     0      {vdd}

* opened reference, output through an ammeter
xopen  vdda   0      ibvp_o  en  h  hg  vthp_ref_core
vamo   ibvp   ibvp_o 0
vinj   hg     h      dc 0  ac 1
iinj   0      hg     dc 0  ac 0

* closed copy beside it
xref   vdda   0      ibvr_o  en  vthp_ref
vamr   ibvr   ibvr_o 0

* Newton otherwise settles on the zero-current state
.nodeset v(h)=0.43 v(xopen.g)={vdd - 1} v(xopen.d)=0.37 v(xopen.q)={vdd - 0.36} v(xopen.kg)=0
.nodeset v(xref.h)=0.43 v(xref.xcore.g)={vdd - 1} v(xref.xcore.d)=0.37 v(xref.xcore.q)={vdd - 0.36} v(xref.xcore.kg)=0

* mirror bank threshold inputs, cascode gates at VSSA
xoi1   noi    ibvp   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoi2   noi    ibvp   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoi3   ibvp   0      noi    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xoi4   ibvp   0      noi    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xri1   nri    ibvr   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xri2   nri    ibvr   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xri3   ibvr   0      nri    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xri4   ibvr   0      nri    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/vthp_loop.sp

* PFET shift, opened and closed copies alike
set p  = msky130_fd_pr__pfet_01v8
set ph = msky130_fd_pr__pfet_01v8_hvt
set pfets = ( xmp.$p xpq.$p xph.$p xpqc.$p xphc.$p xip.$p xue.$p xu1.$ph xu2.$ph xu3.$ph xu4.$ph )
let sense_base = @m.xopen.xmp.{$p}[delvto]
foreach dev $pfets
  let dvt = @m.xopen.{$dev}[delvto] + dvtp
  alter @m.xopen.{$dev}[delvto] = dvt
end
foreach dev $pfets
  let dvt = @m.xref.xcore.{$dev}[delvto] + dvtp
  alter @m.xref.xcore.{$dev}[delvto] = dvt
end
let pfet_shift_mv = (@m.xopen.xmp.{$p}[delvto] - sense_base) * 1e3
echo "pfet_shift_mv = $&pfet_shift_mv"

* operating point of the opened loop against the closed one
op
source rails.ngs
let ibvp_na      = i(vamo) * 1e9
let ibvp_ref_na  = i(vamr) * 1e9
let op_shift_pct = 100 * (i(vamo) / i(vamr) - 1)
let op_shift_mv  = 1e3 * (v(h) - v(xref.h))
let vsg_mv       = 1e3 * (v(vdda) - v(xopen.g))
echo "ibvp_na = $&ibvp_na"
echo "ibvp_ref_na = $&ibvp_ref_na"
echo "op_shift_pct = $&op_shift_pct"
echo "op_shift_mv = $&op_shift_mv"
echo "vsg_mv = $&vsg_mv"

* sense current against the sink's, which carries the resistor's current
set n = msky130_fd_pr__nfet_01v8
let sink = 0
foreach unit 1 2 3 4 5 6 7 8
  let sink = sink + @m.xopen.xms{$unit}.{$n}[id]
end
let sense_sink_pct = 100 * (abs(@m.xopen.xmp.msky130_fd_pr__pfet_01v8[id]) / sink - 1)
echo "sense_sink_pct = $&sense_sink_pct"

* voltage injection
ac dec 40 0.1 100meg
let tv = -v(h) / v(hg)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 0.1 100meg
let ti = i(vinj) / (1 - i(vinj))

let t     = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_mag = mag(t)
let t_ph  = 180 / pi * ph(t)
meas ac dc_gain find t_mag at=1
meas ac unity_hz when t_mag=1 fall=1
meas ac phase_unity find t_ph at=unity_hz
let dc_gain_db       = 20 * log10(dc_gain)
let phase_margin_deg = 180 + phase_unity
echo "dc_gain_db = $&dc_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
