* ==============================================================================
* mobilitysense.spice  analog top of the monitor
* ==============================================================================
* The leaf cells (bias_core, mirror_bank, relax_osc, out_buffer) are supplied by
* the netlist that includes this file. Each is drawn, so only the wires between
* them are estimated here, at 0.1 fF/um on the 248 x 136 um floorplan of
* doc/floorplan.md.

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

* wire loads between the blocks, from the floorplan (layout/floorplan.py)
cw_ibp     ibp        VSSA  9f     $ core to bank, 89 um
cw_ibv     ibv        VSSA  8f     $ core to bank, 84 um
cw_vgn     vgn        VSSA  3f     $ core's VGN to VGK, 26 um
cw_d1      d1         VSSA  4f     $ core's D1 to M2G, 43 um
cw_ramp_p  ramp_p     VSSA  8f     $ bank to ramp capacitor, 79 um
cw_ramp_v  ramp_v     VSSA  11f    $ 110 um
cw_cmp_p   cmp_p      VSSA  5f     $ bank to comparator bias, 53 um
cw_cmp_v   cmp_v      VSSA  11f    $ 113 um
cw_out_p   cmp_out_p  VSSA  4f     $ comparator to buffer, 38 um
cw_out_v   cmp_out_v  VSSA  4f     $ 38 um
cw_en      EN         VSSA  23f    $ enable to the bank, both channels and both buffers, 232 um
cw_vref    VREF       VSSA  5f     $ reference input to both comparators, 51 um
.ends mobilitysense
