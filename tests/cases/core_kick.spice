* ==============================================================================
* core_kick.spice  small bias core with kick-gate start-ups, for the trim tests
* ==============================================================================

.subckt ptat_ref_core VDDA VSSA IBP VGN VGK
XMN1  xn1  VGN  VSSA VSSA sky130_fd_pr__nfet_01v8     w=6  l=3
XMN1C VGN  VCN  xn1  VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=4
XMN2  VCN  VGK  sr   VSSA sky130_fd_pr__nfet_01v8     w=6  l=3
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XRP1  sr   rp1  VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=73
XRP2  rp1  VSSA VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=73  $ last unit to ground
XMP1  VGN  VCN  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=6
XMNO  IBP  VGN  VSSA VSSA sky130_fd_pr__nfet_01v8     w=6  l=3
XMKW  kg   VSSA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMKS  kg   VGN  VSSA VSSA sky130_fd_pr__nfet_01v8     w=1  l=3
XMK   VCN  kg   VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=1
.ends ptat_ref_core

.subckt vth_ref_core VDDA VSSA IBV D1 M2G
XM1   D1   g1   VSSA VSSA sky130_fd_pr__nfet_01v8     w=4  l=3
XM2   VDDA M2G  g1   VSSA sky130_fd_pr__nfet_01v8     w=6  l=1
XRV1  g1   rv1  VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=73
XRV2  rv1  VSSA VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=73
XMO   IBV  g1   VSSA VSSA sky130_fd_pr__nfet_01v8     w=4  l=3
XMKW  kg   VSSA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMKS  kg   g1   VSSA VSSA sky130_fd_pr__nfet_01v8     w=1  l=3
XMK   D1   kg   VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=1
.ends vth_ref_core

.subckt bias_core VDDA VSSA IBP IBV VGN VGK D1 M2G
XPTAT VDDA VSSA IBP VGN VGK ptat_ref_core
XVTH  VDDA VSSA IBV D1  M2G vth_ref_core
.ends bias_core
