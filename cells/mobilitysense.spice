* ==============================================================================
* mobilitysense.spice  analog top of the monitor
* ==============================================================================
* The leaf cells (bias_core, mirror_bank, relax_osc, out_buffer) are supplied by
* the netlist that includes this file. Wire loads are estimates for a 150 x 120 um
* floorplan at about 0.1 fF/um of met1/met2, until the core is extracted.

.subckt mobilitysense VDDA VSSA VREF EN OSC_P OSC_V

* references and mirror bank
xcore    VDDA VSSA ibp ibv vgn vgn d1 d1                    bias_core
xbank    VDDA VSSA ibp ibv EN ramp_p cmp_p ramp_v cmp_v     mirror_bank

* oscillators
xosc_p   VDDA VSSA VREF EN ramp_p cmp_p cmp_out_p           relax_osc
xosc_v   VDDA VSSA VREF EN ramp_v cmp_v cmp_out_v           relax_osc

* buffers into the logic
xbuf_p   VDDA VSSA EN cmp_out_p OSC_P                       out_buffer
xbuf_v   VDDA VSSA EN cmp_out_v OSC_V                       out_buffer

* estimated wire loads
cw_ibp     ibp        VSSA  10f    $ core to bank, 100 um
cw_ibv     ibv        VSSA  10f    $ core to bank, 100 um
cw_ramp_p  ramp_p     VSSA  8f     $ bank to ramp capacitor, 80 um
cw_ramp_v  ramp_v     VSSA  8f
cw_cmp_p   cmp_p      VSSA  8f     $ bank to comparator tail, 80 um
cw_cmp_v   cmp_v      VSSA  8f
cw_out_p   cmp_out_p  VSSA  3f     $ comparator to buffer, 30 um
cw_out_v   cmp_out_v  VSSA  3f
cw_en      EN         VSSA  15f    $ enable across the bank and both channels
cw_vref    VREF       VSSA  10f    $ reference input to both comparators

.ends mobilitysense
