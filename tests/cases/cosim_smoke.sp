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
.param tmode   = 600u
.param rsource = 1k

vclk    clk_source   0 pulse(0 {vdd} 0    {edge} {edge} {tclk/2-edge}   {tclk})
vosc_p  osc_p_source 0 pulse(0 {vdd} 1.3u {edge} {edge} {tosc_p/2-edge} {tosc_p})
vosc_v  osc_v_source 0 pulse(0 {vdd} 2.9u {edge} {edge} {tosc_v/2-edge} {tosc_v})
vrst    rst_source   0 pwl(0 0 120u 0 {120u+edge} {vdd})
vstart  start_source 0 {vdd}
vmode0  mode0_source 0 pwl(0 0 {tmode} 0 {tmode+edge} {vdd})
vhigh   high         0 {vdd}

rclk    clk_source   clk    {rsource}
rosc_p  osc_p_source osc_p  {rsource}
rosc_v  osc_v_source osc_v  {rsource}
rrst    rst_source   rst_n  {rsource}
rstart  start_source start  {rsource}
rmode0  mode0_source mode0  {rsource}  $ same drive as the other logic sources

* N = 4
rn2     high   n2 {rsource}
rn3     n3     0  {rsource}
rn1     n1     0  {rsource}
rn0     n0     0  {rsource}

* MODE 0 in the first conversion and 1 from inside its window, so the second
* conversion runs in PMOS mode after a full warm-up
rmode1  mode1  0  {rsource}  $ same drive as the other logic sources

* ------------------------------------------------------------------------------
* Logic and loads
* ------------------------------------------------------------------------------

xctrl   clk rst_n start n3 n2 n1 n0 mode1 mode0 osc_p osc_v en mode_p done temp_code vth_code mode_out
+       mobilitysense_ctrl_cosim vdd={vdd}

cen     en        0 50f
cmode_p mode_p    0 50f  $ same load as en, both go to the analog top
cdone   done      0 50f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.tran 100n 2.25m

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
.meas tran mode_out_1   find v(mode_out)  when v(done)={vdd/2} rise=1
.meas tran done_time_2  when v(done)={vdd/2} rise=2
.meas tran temp_code_2  find v(temp_code) when v(done)={vdd/2} rise=2
.meas tran vth_code_2   find v(vth_code)  when v(done)={vdd/2} rise=2
.meas tran mode_out_2   find v(mode_out)  when v(done)={vdd/2} rise=2
.meas tran mode_p_time  when v(mode_p)={vdd/2} rise=1

.end
