* ==============================================================================
* top_small.spice  small analog top around the bias core, for the netlist tests
* ==============================================================================

.subckt load VDDA VSSA IN
XL1 IN IN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XLN IN IN VSSA VSSA sky130_fd_pr__nfet_01v8     w=1 l=8   $ bleed
.ends load

.subckt mobilitysense VDDA VSSA VREF EN OSC_P OSC_V
xcore  VDDA VSSA ibp ibv vgn vgn d1 d1 bias_core
xlp    VDDA VSSA ibp load
xlv    VDDA VSSA ibv load
cw_ibv ibv VSSA 10f
.ends mobilitysense
