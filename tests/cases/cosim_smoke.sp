mobilitysense_ctrl co-simulation smoke test
* ==============================================================================
* cosim_smoke.sp  conversion control in ngspice from pulse sources
* ==============================================================================

* Run from the project root, because sim_args is opened from the working folder.
.include ../../rtl/ctrl_cosim.inc
.model mobilitysense_ctrl_logic d_cosim simulation="ivlng"
+ sim_args=["build/rtl/mobilitysense_ctrl.vvp"]

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

.param vdd     = 1.8
.param edge    = 20n
.param tclk    = 30.517578u
.param tosc_p  = 10.752688u
.param tosc_v  = 14.084507u
.param rsource = 1k

vclk    clk_source   0 pulse(0 {vdd} 0    {edge} {edge} {tclk/2-edge}   {tclk})
vosc_p  osc_p_source 0 pulse(0 {vdd} 1.3u {edge} {edge} {tosc_p/2-edge} {tosc_p})
vosc_v  osc_v_source 0 pulse(0 {vdd} 2.9u {edge} {edge} {tosc_v/2-edge} {tosc_v})
vrst    rst_source   0 pwl(0 0 120u 0 {120u+edge} {vdd})
vstart  start_source 0 {vdd}
vhigh   high         0 {vdd}

rclk    clk_source   clk    {rsource}
rosc_p  osc_p_source osc_p  {rsource}
rosc_v  osc_v_source osc_v  {rsource}
rrst    rst_source   rst_n  {rsource}
rstart  start_source start  {rsource}

* N = 4
rn2     high   n2 {rsource}
rn3     n3     0  {rsource}
rn1     n1     0  {rsource}
rn0     n0     0  {rsource}

* ------------------------------------------------------------------------------
* Logic and loads
* ------------------------------------------------------------------------------

xctrl   clk rst_n start n3 n2 n1 n0 osc_p osc_v en done temp_code vth_code
+       mobilitysense_ctrl_cosim vdd={vdd}

cen     en        0 50f
cdone   done      0 50f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.tran 100n 1.85m

.meas tran clk_span     trig v(clk)   val={vdd/2} rise=2 targ v(clk)   val={vdd/2} rise=52
.meas tran osc_p_span   trig v(osc_p) val={vdd/2} rise=2 targ v(osc_p) val={vdd/2} rise=152
.meas tran osc_v_span   trig v(osc_v) val={vdd/2} rise=2 targ v(osc_v) val={vdd/2} rise=102
.meas tran clk_period   param='clk_span/50'
.meas tran osc_p_period param='osc_p_span/150'
.meas tran osc_v_period param='osc_v_span/100'

.meas tran en_time      when v(en)={vdd/2}   rise=1
.meas tran done_time_1  when v(done)={vdd/2} rise=1
.meas tran temp_code_1  find v(temp_code) when v(done)={vdd/2} rise=1
.meas tran vth_code_1   find v(vth_code)  when v(done)={vdd/2} rise=1
.meas tran done_time_2  when v(done)={vdd/2} rise=2
.meas tran temp_code_2  find v(temp_code) when v(done)={vdd/2} rise=2
.meas tran vth_code_2   find v(vth_code)  when v(done)={vdd/2} rise=2

.end
