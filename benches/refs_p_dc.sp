pfet_01v8 sense device at constant current, delvto of 0 and +-40 mV
* ==============================================================================
* refs_p_dc.sp  V_SG,P reference and slope of one pfet_01v8
* ==============================================================================

* V_SG,P of the diode does not depend on the supply, which is held at the trim's 1.8 V
vsup   vsup  0     1.8
ibias  d     0     25n
xmp    d     d     vsup  vsup  sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ size of vthp_ref's sense device, one finger

.control
set dev = m.xmp.msky130_fd_pr__pfet_01v8

* ------------------------------------------------------------------------------
* Shift scripts, +40 and -40 mV in |V_TH,P|
* ------------------------------------------------------------------------------
shell PYTHONPATH=$ROOT python3 -m benches.shift $ROOT/benches/refs_p_dc.sp 0.04 --pfet
shell mv shift.ngs shift_p40.ngs
shell PYTHONPATH=$ROOT python3 -m benches.shift $ROOT/benches/refs_p_dc.sp -0.04 --pfet
shell mv shift.ngs shift_m40.ngs
op
let dvt_base = @{$dev}[delvto]
set dvt_base = "$&dvt_base"
source shift_p40.ngs
let delvto_step_p40_mv = (@{$dev}[delvto] - $dvt_base) * 1e3
echo "delvto_step_p40_mv = $&delvto_step_p40_mv"
echo "pfet_shifted = $&pfet_shifted"
alter @{$dev}[delvto] = $dvt_base

* ------------------------------------------------------------------------------
* Slope factor at the corner's own temperature, 25 nA
* ------------------------------------------------------------------------------
* n_p is read from 12.5 to 50 nA. The small-signal form I / ((gm + gds) U_T) at
* 25 nA is printed beside it as a check.
dc ibias 12.5n 50n 12.5n
let ut = 8.617333e-5 * ($temp + 273.15)
let vsg = v(vsup) - v(d)
let n_p = (vsg[3] - vsg[0]) / (ut * ln(4))
echo "n_p = $&n_p"
op
let ut = 8.617333e-5 * ($temp + 273.15)
let n_p_gm = @{$dev}[id] / ((@{$dev}[gm] + @{$dev}[gds]) * ut)
echo "n_p_gm = $&n_p_gm"

* ------------------------------------------------------------------------------
* 12.5 to 50 nA at 0, 35 and 70 C
* ------------------------------------------------------------------------------
* Index 1 of each sweep is 25 nA, 0 and 3 are 12.5 and 50 nA.
foreach tc 0 35 70
  option temp = $tc
  dc ibias 12.5n 50n 12.5n
  let ut = 8.617333e-5 * ($tc + 273.15)
  let vsg = v(vsup) - v(d)
  let vsg_mv = vsg[1] * 1e3
  let n_p = (vsg[3] - vsg[0]) / (ut * ln(4))
  set vsg_base = "$&vsg_mv"
  echo "vsg_p_{$tc}c_mv = $&vsg_mv"
  echo "n_p_{$tc}c = $&n_p"
  if $tc = 0
    set vsg_cold = "$&vsg_mv"
  end
  if $tc = 70
    let slope = ($&vsg_mv - $vsg_cold) / 70 * 1e3
    echo "vsg_p_slope_uv_per_k = $&slope"
  end

  foreach tag p40 m40
    source shift_{$tag}.ngs
    dc ibias 12.5n 50n 12.5n
    let vsg = v(vsup) - v(d)
    let vsg_mv = vsg[1] * 1e3
    let step_mv = vsg_mv - $vsg_base
    echo "vsg_p_{$tag}_{$tc}c_mv = $&vsg_mv"
    echo "vsg_shift_{$tag}_{$tc}c_mv = $&step_mv"
    alter @{$dev}[delvto] = $dvt_base
  end
end
.endc

.end
