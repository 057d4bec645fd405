vthp_ref operating point over temperature, supply and +-40 mV threshold shifts
* ==============================================================================
* vthp_dc.sp  vthp_ref current and V_SG,P under shifts and supply
* ==============================================================================
* A DC operating point can sit on the unstable zero-current balance, so start-up
* and recovery are shown by vthp_startup and vthp_recovery. This deck reads the
* running point only, and every solution is checked for a running sense device.

.include $ROOT/cells/vthp_ref.spice

* supply, with the enable on the supply itself
vsup   vsup   0      {vdd}
rsup   vsup   vdda   10
ven    en     vsup   0

xdut   vdda   0      ibvp_o  en  h  h  vthp_ref_core
vamo   ibvp   ibvp_o 0

* Newton otherwise settles on the zero-current state
.nodeset v(h)=0.43 v(xdut.g)={vdd - 1} v(xdut.d)=0.37 v(xdut.q)={vdd - 0.36} v(xdut.kg)=0

* replica of the mirror bank's threshold input, cascode gates at VSSA
xvi1   nvi    ibvp   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi2   nvi    ibvp   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi3   ibvp   0      nvi    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi4   ibvp   0      nvi    vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/vthp_dc.sp
set n  = msky130_fd_pr__nfet_01v8
set nl = msky130_fd_pr__nfet_01v8_lvt
set p  = msky130_fd_pr__pfet_01v8
set pl = msky130_fd_pr__pfet_01v8_lvt
set ph = msky130_fd_pr__pfet_01v8_hvt

* every PFET and NFET of the cell
set pfets = ( xmp.$p xpq.$p xph.$p xpqc.$p xphc.$p xip.$p xue.$p xu1.$ph xu2.$ph xu3.$ph xu4.$ph )
set nfets = ( xnd1.$nl xnd2.$nl xnd3.$nl xnd4.$nl xnd5.$nl xnd6.$nl xnd7.$nl xnd8.$nl xndc1.$nl xndc2.$nl xndc3.$nl xndc4.$nl xndc5.$nl xndc6.$nl xndc7.$nl xndc8.$nl xnh.$nl xnhc.$nl xms1.$n xms2.$n xms3.$n xms4.$n xms5.$n xms6.$n xms7.$n xms8.$n xmsc1.$nl xmsc2.$nl xmsc3.$nl xmsc4.$nl xmsc5.$nl xmsc6.$nl xmsc7.$nl xmsc8.$nl xmt.$n xmtc.$nl xno1.$nl xno2.$nl xno3.$nl xno4.$nl xno5.$nl xno6.$nl xno7.$nl xno8.$nl xnoc1.$nl xnoc2.$nl xnoc3.$nl xnoc4.$nl xnoc5.$nl xnoc6.$nl xnoc7.$nl xnoc8.$nl xin.$n xhd.$n xns1.$nl xns2.$nl xns3.$nl xns4.$nl xnsc1.$nl xnsc2.$nl xnsc3.$nl xnsc4.$nl xkd.$n xk.$n )

* ------------------------------------------------------------------------------
* Nominal, then each family moved by +40 and -40 mV on top of its own delvto
* ------------------------------------------------------------------------------
* The steps are +40, -80 and +40 mV, so each family ends where it began.
set running = 1

* nominal
op
source rails.ngs
let ibvp_na = i(vamo) * 1e9
let vsg_mv  = (v(vdda) - v(xdut.g)) * 1e3
let vth_mv  = @m.xdut.xmp.{$p}[vth] * 1e3
if ibvp_na < 5
  set running = 0
end
echo "ibvp_nom_na = $&ibvp_na"
echo "vsg_nom_mv = $&vsg_mv"
echo "sense_vth_nom_mv = $&vth_mv"
set ibvp_nom = "$&ibvp_na"
set vsg_nom = "$&vsg_mv"
let pullup_pa = abs(@m.xdut.xu4.{$ph}[id]) * 1e12
let kick_pa   = abs(@m.xdut.xk.{$n}[id]) * 1e12
let kg_mv     = v(xdut.kg) * 1e3
let idd_na    = -i(vsup) * 1e9 - ibvp_na
echo "pullup_pa = $&pullup_pa"
echo "kick_pa = $&kick_pa"
echo "kick_gate_mv = $&kg_mv"
echo "idd_na = $&idd_na"

* every PFET of the cell at +40 mV
foreach dev $pfets
  let dvt = @m.xdut.{$dev}[delvto] + 0.04
  alter @m.xdut.{$dev}[delvto] = dvt
end
op
source rails.ngs
let ibvp_na = i(vamo) * 1e9
let vsg_mv  = (v(vdda) - v(xdut.g)) * 1e3
let vth_mv  = @m.xdut.xmp.{$p}[vth] * 1e3
if ibvp_na < 5
  set running = 0
end
echo "ibvp_pfet_plus_na = $&ibvp_na"
echo "vsg_pfet_plus_mv = $&vsg_mv"
echo "sense_vth_pfet_plus_mv = $&vth_mv"
let move_pct = 100 * (ibvp_na / $ibvp_nom - 1)
let move_mv  = vsg_mv - $vsg_nom
echo "ibvp_pfet_plus_pct = $&move_pct"
echo "vsg_pfet_plus_move_mv = $&move_mv"

* every PFET of the cell at -40 mV
foreach dev $pfets
  let dvt = @m.xdut.{$dev}[delvto] + -0.08
  alter @m.xdut.{$dev}[delvto] = dvt
end
op
source rails.ngs
let ibvp_na = i(vamo) * 1e9
let vsg_mv  = (v(vdda) - v(xdut.g)) * 1e3
let vth_mv  = @m.xdut.xmp.{$p}[vth] * 1e3
if ibvp_na < 5
  set running = 0
end
echo "ibvp_pfet_minus_na = $&ibvp_na"
echo "vsg_pfet_minus_mv = $&vsg_mv"
echo "sense_vth_pfet_minus_mv = $&vth_mv"
let move_pct = 100 * (ibvp_na / $ibvp_nom - 1)
let move_mv  = vsg_mv - $vsg_nom
echo "ibvp_pfet_minus_pct = $&move_pct"
echo "vsg_pfet_minus_move_mv = $&move_mv"

* PFETs back to their own delvto
foreach dev $pfets
  let dvt = @m.xdut.{$dev}[delvto] + 0.04
  alter @m.xdut.{$dev}[delvto] = dvt
end

* every NFET of the cell at +40 mV
foreach dev $nfets
  let dvt = @m.xdut.{$dev}[delvto] + 0.04
  alter @m.xdut.{$dev}[delvto] = dvt
end
op
source rails.ngs
let ibvp_na = i(vamo) * 1e9
let vsg_mv  = (v(vdda) - v(xdut.g)) * 1e3
let vth_mv  = @m.xdut.xmp.{$p}[vth] * 1e3
if ibvp_na < 5
  set running = 0
end
echo "ibvp_nfet_plus_na = $&ibvp_na"
echo "vsg_nfet_plus_mv = $&vsg_mv"
echo "sense_vth_nfet_plus_mv = $&vth_mv"
let move_pct = 100 * (ibvp_na / $ibvp_nom - 1)
let move_mv  = vsg_mv - $vsg_nom
echo "ibvp_nfet_plus_pct = $&move_pct"
echo "vsg_nfet_plus_move_mv = $&move_mv"

* every NFET of the cell at -40 mV
foreach dev $nfets
  let dvt = @m.xdut.{$dev}[delvto] + -0.08
  alter @m.xdut.{$dev}[delvto] = dvt
end
op
source rails.ngs
let ibvp_na = i(vamo) * 1e9
let vsg_mv  = (v(vdda) - v(xdut.g)) * 1e3
let vth_mv  = @m.xdut.xmp.{$p}[vth] * 1e3
if ibvp_na < 5
  set running = 0
end
echo "ibvp_nfet_minus_na = $&ibvp_na"
echo "vsg_nfet_minus_mv = $&vsg_mv"
echo "sense_vth_nfet_minus_mv = $&vth_mv"
let move_pct = 100 * (ibvp_na / $ibvp_nom - 1)
let move_mv  = vsg_mv - $vsg_nom
echo "ibvp_nfet_minus_pct = $&move_pct"
echo "vsg_nfet_minus_move_mv = $&move_mv"

* NFETs back to their own delvto
foreach dev $nfets
  let dvt = @m.xdut.{$dev}[delvto] + 0.04
  alter @m.xdut.{$dev}[delvto] = dvt
end

* ------------------------------------------------------------------------------
* Supply at 1.62, 1.8 and 1.98 V
* ------------------------------------------------------------------------------
* A swept supply steps from each solution to the next. Separate operating points
* at each supply found a false res_xhigh_po solution at fs_low, 0 C, 1.98 V.
dc vsup 1.62 1.98 0.18
source rails.ngs
let ibvp_na = i(vamo) * 1e9
let vsg_mv  = (v(vdda) - v(xdut.g)) * 1e3
if vecmin(ibvp_na) < 5
  set running = 0
end
let ibvp_low_na  = ibvp_na[0]
let ibvp_mid_na  = ibvp_na[1]
let ibvp_high_na = ibvp_na[2]
let vsg_low_mv   = vsg_mv[0]
let vsg_mid_mv   = vsg_mv[1]
let vsg_high_mv  = vsg_mv[2]
let low_pct  = 100 * (ibvp_low_na / ibvp_mid_na - 1)
let high_pct = 100 * (ibvp_high_na / ibvp_mid_na - 1)
let span_pct = high_pct - low_pct
let span_mv  = vsg_high_mv - vsg_low_mv
echo "ibvp_vdd_low_na = $&ibvp_low_na"
echo "ibvp_vdd_mid_na = $&ibvp_mid_na"
echo "ibvp_vdd_high_na = $&ibvp_high_na"
echo "vsg_vdd_low_mv = $&vsg_low_mv"
echo "vsg_vdd_mid_mv = $&vsg_mid_mv"
echo "vsg_vdd_high_mv = $&vsg_high_mv"
echo "ibvp_vdd_low_pct = $&low_pct"
echo "ibvp_vdd_high_pct = $&high_pct"
echo "ibvp_supply_pct = $&span_pct"
echo "vsg_supply_mv = $&span_mv"

echo "running = $running"
.endc

.end
