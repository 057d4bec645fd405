vthp_ref collapsed for 100 us with G, H and D held at a rail, then released
* ==============================================================================
* vthp_recovery.sp  recovery of vthp_ref after a collapse of its loop
* ==============================================================================

.include $ROOT/cells/vthp_ref.spice

* PFET threshold shift, added to every PFET of the cell on top of its own delvto.
* A negative dvtp raises |V_TH,P|.
.param dvtp = 0
.csparam dvtp = {dvtp}

* supply ramp with MODE_P following it
vsup   vsup   0      pwl(0 0 100u {vdd})
rsup   vsup   vdda   10
ven    en_src 0      pwl(0 0 100u {vdd})
ren    en_src en     10k

xdut   vdda   0      ibvp_o  en  h  h  vthp_ref_core
vamo   ibvp   ibvp_o 0

* replica of the mirror bank's threshold input, cascode gates at VSSA
xvi1   nvi    ibvp   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi2   nvi    ibvp   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi3   ibvp   0      nvi    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi4   ibvp   0      nvi    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Upset: g to VDDA, H and d to VSSA from 300 to 400 us
* ------------------------------------------------------------------------------
* Each is held through 100 kOhm, which overrides the kick and still leaves the
* switches' edges slow beside the loop.
vhold  ho_src 0      pwl(0 0 300u 0 300.2u {vdd} 400u {vdd} 400.2u 0)
rhold  ho_src hold   10k
vholdb hb_src 0      pwl(0 {vdd} 300u {vdd} 300.2u 0 400u 0 400.2u {vdd})
rholdb hb_src holdb  10k

rhg    xdut.g hg     100k
rhh    h      hh     100k
rhd    xdut.d hd     100k
xhg    hg     holdb  vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhh    hh     hold   0      0     sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhd    hd     hold   0      0     sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/vthp_recovery.sp

* PFET shift
set p  = msky130_fd_pr__pfet_01v8
set ph = msky130_fd_pr__pfet_01v8_hvt
set pfets = ( xmp.$p xpq.$p xph.$p xpqc.$p xphc.$p xip.$p xue.$p xu1.$ph xu2.$ph xu3.$ph xu4.$ph )
let sense_base = @m.xdut.xmp.{$p}[delvto]
foreach dev $pfets
  let dvt = @m.xdut.{$dev}[delvto] + dvtp
  alter @m.xdut.{$dev}[delvto] = dvt
end
let pfet_shift_mv = (@m.xdut.xmp.{$p}[delvto] - sense_base) * 1e3
echo "pfet_shift_mv = $&pfet_shift_mv"

save i(vamo) v(vdda) v(xdut.g) v(h) v(xdut.d) v(xdut.kg)
source rails_save.ngs
* Every node starts at VSSA with the supply, so no operating point is solved.
tran 0.2u 800u 0 1u uic
source rails.ngs

let io = i(vamo)
meas tran before avg io from=250u to=300u
meas tran held avg io from=390u to=400u
meas tran after avg io from=780u to=800u
meas tran g_held min v(xdut.g) from=390u to=400u
meas tran h_held max v(h) from=390u to=400u
meas tran kg_held avg v(xdut.kg) from=390u to=400u
let ibvp_before_na = before * 1e9
let ibvp_held_na   = held * 1e9
let ibvp_after_na  = after * 1e9
let g_held_mv      = (v(vdda)[length(v(vdda)) - 1] - g_held) * 1e3
let h_held_mv      = h_held * 1e3
let kick_gate_held_mv = kg_held * 1e3
echo "ibvp_before_na = $&ibvp_before_na"
echo "ibvp_held_na = $&ibvp_held_na"
echo "ibvp_after_na = $&ibvp_after_na"
echo "g_held_mv = $&g_held_mv"
echo "h_held_mv = $&h_held_mv"
echo "kick_gate_held_mv = $&kick_gate_held_mv"

* time to 5 % after the release at 400 us, with the error before it held at 1
let err = abs(io / before - 1) * (time gt 400u) + (time le 400u)
meas tran t_back when err=0.05 cross=last
let recover_us = (t_back - 400u) * 1e6
echo "recover_us = $&recover_us"

* A reference outside 10 to 50 nA before or after the upset reads 100 %.
let recovery_pct = 100
if (ibvp_before_na >= 10) & (ibvp_before_na <= 50) & (ibvp_after_na >= 10) & (ibvp_after_na <= 50)
  let recovery_pct = abs(after / before - 1) * 100
end
echo "recovery_pct = $&recovery_pct"
.endc

.end
