mobilitysense conversion from a supply ramp, logic in Icarus
* ==============================================================================
* conversion.sp  whole monitor with its logic from power-up
* ==============================================================================

.include $ROOT/cells/mobilitysense.spice
.include $ROOT/rtl/ctrl_cosim.inc
.model mobilitysense_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mobilitysense_ctrl.vvp"]

.param tclk = {1 / 32768}
.param tedge = 20n

* supply and reference ramps
vsup      vsup     0      pwl(0 0 100u {vdd})
rsup      vsup     vdda   1
vref_src  vref_src 0      pwl(0 0 100u 0.5)
rref      vref_src vref   10k

* clock, reset and start through their drivers
vclk      clk_src  0      pulse(0 {vdd} {tclk / 2} {tedge} {tedge} {tclk / 2 - tedge} {tclk})
rclk      clk_src  clk    1k
crst_clk  clk      0      5f
vrst      rst_src  0      pwl(0 0 120u 0 {120u + tedge} {vdd})
rrst      rst_src  rst_n  1k
vstart    start_src 0     pwl(0 0 120u 0 {120u + tedge} {vdd} 1.4m {vdd} {1.4m + tedge} 0)
rstart    start_src start 1k

* window N = 4
vhigh     n_high   0      {vdd}
rn2       n_high   n2     1k
rn3       n3       0      1k
rn1       n1       0      1k
rn0       n0       0      1k

* monitor and logic
xdut      vdda 0 vref en osc_p osc_v mobilitysense
cl_p      osc_p    0      5f
cl_v      osc_v    0      5f
xctrl     clk rst_n start n3 n2 n1 n0 0 0 osc_p osc_v en mode_p done temp_code vth_code mode_out
+         mobilitysense_ctrl_cosim vdd={vdd}

.control
shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/conversion.sp
* The codes are compared with the periods of the same run, so the step need not
* resolve the ramp. At 100 ns the run takes about a fifth less CPU than at 50 ns,
* and the supply current reads 0.5 % lower (doc/ci_budget.md).
tran 100n 1.95m
source rails.ngs
wrdata conversion.txt v(osc_p) v(osc_v) v(done) v(en) v(temp_code) v(vth_code) i(vsup)
.endc

.end
