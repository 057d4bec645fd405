vthp_ref start-up after MODE_P rises, and with MODE_P high through the supply ramp
* ==============================================================================
* vthp_startup.sp  vthp_ref start-up, enabled current and disabled leakage
* ==============================================================================

.include $ROOT/cells/vthp_ref.spice

.param tramp = 20u
.param ten   = 150u
.param tedge = 10n

* PFET threshold shift, added to every PFET of the cell on top of its own delvto.
* A negative dvtp raises |V_TH,P|.
.param dvtp = 0
.csparam dvtp = {dvtp}

* supply, with an ammeter in the cell's own VDDA pin
vsup   vsup   0      pwl(0 0 {tramp} {vdd})
rsup   vsup   vdda   10
vamd   vdda   vcell  0

* MODE_P from the logic, through the analog top's wiring
ven    en_src 0      pwl(0 0 {ten} 0 {ten + tedge} {vdd})
ren    en_src en     10k
cen    en     0      20f

xdut   vcell  0      ibvp_o  en  vthp_ref
vamo   ibvp   ibvp_o 0

* replica of the mirror bank's threshold input, cascode gates at VSSA
xvi1   nvi    ibvp   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi2   nvi    ibvp   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi3   ibvp   0      nvi    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi4   ibvp   0      nvi    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/vthp_startup.sp

* PFET shift
set p  = msky130_fd_pr__pfet_01v8
set ph = msky130_fd_pr__pfet_01v8_hvt
set pfets = ( xmp.$p xpq.$p xph.$p xpqc.$p xphc.$p xip.$p xue.$p xu1.$ph xu2.$ph xu3.$ph xu4.$ph )
let sense_base = @m.xdut.xcore.xmp.{$p}[delvto]
foreach dev $pfets
  let dvt = @m.xdut.xcore.{$dev}[delvto] + dvtp
  alter @m.xdut.xcore.{$dev}[delvto] = dvt
end
let pfet_shift_mv = (@m.xdut.xcore.xmp.{$p}[delvto] - sense_base) * 1e3
echo "pfet_shift_mv = $&pfet_shift_mv"

* ------------------------------------------------------------------------------
* Supply up, MODE_P rising at 150 us
* ------------------------------------------------------------------------------
save i(vamd) i(vamo)
source rails_save.ngs
* Every node starts at VSSA with the supply, so no operating point is solved.
tran 0.2u 600u 0 1u uic
source rails.ngs
let io  = i(vamo)
let idd = i(vamd)
meas tran ibvp_end avg io from=580u to=600u
meas tran idd_end avg idd from=580u to=600u
meas tran idd_off avg idd from=100u to=150u
let err = abs(io / ibvp_end - 1)
meas tran t_out when err=0.05 cross=last
let settle_us   = (t_out - 150u) * 1e6
let ibvp_na     = ibvp_end * 1e9
let idd_on_na   = idd_end * 1e9
let total_na    = (idd_end + ibvp_end) * 1e9
let idd_off_pa  = idd_off * 1e12
echo "settle_us = $&settle_us"
echo "ibvp_na = $&ibvp_na"
echo "idd_on_na = $&idd_on_na"
echo "total_na = $&total_na"
echo "idd_off_pa = $&idd_off_pa"

* ------------------------------------------------------------------------------
* MODE_P high through a 100 us supply ramp
* ------------------------------------------------------------------------------
alterparam tramp = 100u
alterparam ten   = 1n
alterparam tedge = 100u
reset
* reset undoes every alter, so the shift is applied again
let sense_base = @m.xdut.xcore.xmp.{$p}[delvto]
foreach dev $pfets
  let dvt = @m.xdut.xcore.{$dev}[delvto] + dvtp
  alter @m.xdut.xcore.{$dev}[delvto] = dvt
end
let ramp_pfet_shift_mv = (@m.xdut.xcore.xmp.{$p}[delvto] - sense_base) * 1e3
echo "ramp_pfet_shift_mv = $&ramp_pfet_shift_mv"
tran 0.2u 500u 0 1u uic
source rails.ngs
let io = i(vamo)
meas tran ramp_end avg io from=480u to=500u
let err = abs(io / ramp_end - 1)
meas tran t_ramp when err=0.05 cross=last
let ramp_settle_us = t_ramp * 1e6
let ramp_ibvp_na   = ramp_end * 1e9
echo "ramp_settle_us = $&ramp_settle_us"
echo "ramp_ibvp_na = $&ramp_ibvp_na"
.endc

.end
