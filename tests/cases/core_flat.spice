* ==============================================================================
* core_flat.spice  the same bias core as a flat extraction
* ==============================================================================
* Devices are renumbered, nets below an instance are named x1_n, a unit may
* come out as the fixed-width model, and parasitic capacitors are added.

.subckt bias_core VDDA VSSA IBP IBV VGN VGK D1 M2G
X0  xptat_xn1 VGN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=3
X1  VGN xptat_VCN xptat_xn1 VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=4
X2  xptat_VCN VGK xptat_sr VSSA sky130_fd_pr__nfet_01v8 w=6 l=3
X3  xptat_sr xptat_rp1 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=73
X4  xptat_rp1 VSSA VSSA sky130_fd_pr__res_xhigh_po_0p35 l=73
X5  VGN xptat_VCN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=6
X6  IBP VGN VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=3
X7  D1 xvth_g1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3
X8  VDDA M2G xvth_g1 VSSA sky130_fd_pr__nfet_01v8 w=6 l=1
X9  xvth_g1 xvth_rv1 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=73
X10 xvth_rv1 VSSA VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=73
X11 IBV xvth_g1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3
C0  xptat_sr VSSA 1.52f
C1  xvth_g1 VSSA 2.04f
.ends
