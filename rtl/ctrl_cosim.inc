* ==============================================================================
* ctrl_cosim.inc  conversion control bridged into ngspice
* ==============================================================================

* The including deck defines the d_cosim model mobilitysense_ctrl_logic, whose
* sim_args names build/rtl/mobilitysense_ctrl.vvp, because only the deck knows
* where the project root lies.

.subckt mobilitysense_ctrl_cosim clk rst_n start n3 n2 n1 n0 mode1 mode0 osc_p osc_v
+ en mode_p done temp_code vth_code mode_out params: vdd=1.8 cinput=2f rdrive=1k

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

cclk    clk    0 {cinput}  $ pin load of a standard-cell input
crst    rst_n  0 {cinput}  $ pin load of a standard-cell input
cstart  start  0 {cinput}  $ pin load of a standard-cell input
cn3     n3     0 {cinput}  $ pin load of a standard-cell input
cn2     n2     0 {cinput}  $ pin load of a standard-cell input
cn1     n1     0 {cinput}  $ pin load of a standard-cell input
cn0     n0     0 {cinput}  $ pin load of a standard-cell input
cmode1  mode1  0 {cinput}  $ pin load of a standard-cell input
cmode0  mode0  0 {cinput}  $ pin load of a standard-cell input
cosc_p  osc_p  0 {cinput}  $ pin load of a standard-cell input
cosc_v  osc_v  0 {cinput}  $ pin load of a standard-cell input

* The two thresholds are equal to avoid an unknown band, because Icarus takes
* 0-x-1 as two rising edges.
ainputs [clk rst_n start n3 n2 n1 n0 mode1 mode0 osc_p osc_v]
+       [clk_d rst_n_d start_d n3_d n2_d n1_d n0_d mode1_d mode0_d osc_p_d osc_v_d] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* Port order of mobilitysense_ctrl, most significant bit first
alogic  [clk_d rst_n_d start_d n3_d n2_d n1_d n0_d mode1_d mode0_d osc_p_d osc_v_d]
+       [en_d mode_p_d t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+        v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 m1 m0 done_d] mobilitysense_ctrl_logic

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

aoutputs [en_d mode_p_d done_d] [en_drive mode_p_drive done_drive] ctrl_dac
ren     en_drive     en     {rdrive}  $ output resistance of a small standard-cell driver
rmode_p mode_p_drive mode_p {rdrive}  $ output resistance of a small standard-cell driver
rdone   done_drive   done   {rdrive}  $ output resistance of a small standard-cell driver

abits   [t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 m1 m0]
+       [at11 at10 at9 at8 at7 at6 at5 at4 at3 at2 at1 at0
+        av11 av10 av9 av8 av7 av6 av5 av4 av3 av2 av1 av0 am1 am0] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20n t_fall=20n

* Codes and mode as analog nets, one volt a count, read by the deck at each done
btemp   temp_code 0 v = (v(at11) > {vdd/2}) * 2048 + (v(at10) > {vdd/2}) * 1024
+ + (v(at9) > {vdd/2}) * 512 + (v(at8) > {vdd/2}) * 256 + (v(at7) > {vdd/2}) * 128
+ + (v(at6) > {vdd/2}) * 64  + (v(at5) > {vdd/2}) * 32  + (v(at4) > {vdd/2}) * 16
+ + (v(at3) > {vdd/2}) * 8   + (v(at2) > {vdd/2}) * 4   + (v(at1) > {vdd/2}) * 2
+ + (v(at0) > {vdd/2})
bvth    vth_code 0 v = (v(av11) > {vdd/2}) * 2048 + (v(av10) > {vdd/2}) * 1024
+ + (v(av9) > {vdd/2}) * 512 + (v(av8) > {vdd/2}) * 256 + (v(av7) > {vdd/2}) * 128
+ + (v(av6) > {vdd/2}) * 64  + (v(av5) > {vdd/2}) * 32  + (v(av4) > {vdd/2}) * 16
+ + (v(av3) > {vdd/2}) * 8   + (v(av2) > {vdd/2}) * 4   + (v(av1) > {vdd/2}) * 2
+ + (v(av0) > {vdd/2})
bmode   mode_out  0 v = (v(am1) > {vdd/2}) * 2 + (v(am0) > {vdd/2})

.ends mobilitysense_ctrl_cosim
