mirror_bank output currents against supply at a fixed input
* ==============================================================================
* copy_supply.sp  mirror bank copies from 1.62 to 1.98 V
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, inputs and enable
* ------------------------------------------------------------------------------
VDD   VDDA  0     {vdd}
IBP   IBP   0     25n
IBV   IBV   0     25n
VEN   EN    VDDA  0

* ------------------------------------------------------------------------------
* Bank and loads
* ------------------------------------------------------------------------------
XBANK VDDA 0 IBP IBV EN RAMP_P CMP_P RAMP_V CMP_V mirror_bank

* ramp outputs held at 0.25 V, the middle of the ramp
VRP   RAMP_P  0     0.25
VRV   RAMP_V  0     0.25

* comparator outputs into replicas of the oscillator's ICMP diode
VCP   CMP_P   NDP   0
VCV   CMP_V   NDV   0
XNDP  NDP NDP 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNDV  NDV NDV 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set outputs = ( vrp vcp vrv vcv )

* ------------------------------------------------------------------------------
* Low supply, with the saturation margins
* ------------------------------------------------------------------------------
alter vdd dc = 1.62
op
let idd_low_na = -i(vdd) * 1e9
echo "idd_low_na = $&idd_low_na"
foreach out $outputs
  let current = abs(i($out)) * 1e9
  echo "i_{$out}_na = $&current"
end
foreach node vcp npi npr npk vcop nvi nvr
  let drop = v(vdda) - v(xbank.$node)
  echo "drop_{$node}_v = $&drop"
end
let vsg_mirror_v = v(vdda) - v(ibp)
echo "vsg_mirror_v = $&vsg_mirror_v"

* The extracted netlist renumbers its devices, so V_SD comes from the nodes and
* the margin is V_SD - 4 U_T, the saturation limit in weak inversion. On the
* schematic BSIM4's vdsat of the mirror units reads up to 10 mV above 4 U_T.
* XPC1 is the upper half of one long stacked device, so it is printed but left
* out of the worst margin.
let vsat = 4 * 8.617333e-5 * ($temp + 273.15)
let vsd_xpi1 = v(vdda) - v(xbank.npi)
let vsd_xpi3 = v(xbank.npi) - v(ibp)
let vsd_xpr1 = v(vdda) - v(xbank.npr)
let vsd_xpr3 = v(xbank.npr) - v(ramp_p)
let vsd_xpk1 = v(vdda) - v(xbank.npk)
let vsd_xpk2 = v(xbank.npk) - v(cmp_p)
let vsd_xvi1 = v(vdda) - v(xbank.nvi)
let vsd_xvi3 = v(xbank.nvi) - v(ibv)
let vsd_xvr1 = v(vdda) - v(xbank.nvr)
let vsd_xvr3 = v(xbank.nvr) - v(ramp_v)
let vsd_xvk1 = v(vdda) - v(xbank.nvk)
let vsd_xvk2 = v(xbank.nvk) - v(cmp_v)
let vsd_xpc1 = v(vdda) - v(xbank.nca)
let vsd_xpc2 = v(xbank.nca) - v(xbank.ncd)
let vsd_xpb2 = v(xbank.ncc) - v(xbank.vcp)
let worst = 10
foreach dev xpi1 xpi3 xpr1 xpr3 xpk1 xpk2 xvi1 xvi3 xvr1 xvr3 xvk1 xvk2 xpc2 xpb2
  let margin = vsd_{$dev} - vsat
  let margin_mv = margin * 1e3
  echo "margin_{$dev}_mv = $&margin_mv"
  if margin lt worst
    let worst = margin
  end
end
let margin_xpc1_mv = (vsd_xpc1 - vsat) * 1e3
echo "margin_xpc1_mv = $&margin_xpc1_mv"
let margin_min_mv = worst * 1e3
echo "margin_min_mv = $&margin_min_mv"

* ------------------------------------------------------------------------------
* Worst change from 1.62 to 1.98 V
* ------------------------------------------------------------------------------
dc vdd 1.62 1.98 0.36
let idd_high_na = -i(vdd)[1] * 1e9
echo "idd_high_na = $&idd_high_na"
let change = 0
foreach out $outputs
  let current = abs(i($out)) * 1e9
  let pct = 100 * (current[1] / current[0] - 1)
  echo "change_{$out}_pct = $&pct"
  if abs(pct) gt abs(change)
    let change = pct
  end
end
echo "change_pct = $&change"

* ------------------------------------------------------------------------------
* EN low at 1.98 V
* ------------------------------------------------------------------------------
* Only the input diodes' 50 nA should remain, with the outputs and bias off.
alter vdd dc = 1.98
alter ven dc = -1.98
op
let idd_off_na = -i(vdd) * 1e9
echo "idd_off_na = $&idd_off_na"
let leak = 0
foreach out $outputs
  if abs(i($out)) gt leak
    let leak = abs(i($out))
  end
end
let leak_off_na = leak * 1e9
echo "leak_off_na = $&leak_off_na"
.endc

.end
