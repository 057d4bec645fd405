* ==============================================================================
* vth_ref.spice  Vgs/R threshold-referenced current source
* ==============================================================================

* ------------------------------------------------------------------------------
* Core with the loop opened at the follower's gate
* ------------------------------------------------------------------------------
* The level above joins D1 to M2G. The loop bench drives the two apart.

.subckt vth_ref_core VDDA VSSA IBV D1 M2G vgp

* sense device and its cascode
XM1    x1    g1    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=4    l=3   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ V_GS = 0.45 V at 25 nA on 33 units
XM1C   D1    VCN   x1    VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=4   ad=2.32 as=2.32 pd=16.58 ps=16.58  $ holds V_DS of XM1 equal to XMO

* follower
XM2    vgp   M2G   g1    VSSA  sky130_fd_pr__nfet_01v8     w=6    l=1   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ wide for a low V_GS on the D1 stack

* R_V, 33 units
XRV01  g1    rv01  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV02  rv01  rv02  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV03  rv02  rv03  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV04  rv03  rv04  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV05  rv04  rv05  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV06  rv05  rv06  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV07  rv06  rv07  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV08  rv07  rv08  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV09  rv08  rv09  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV10  rv09  rv10  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV11  rv10  rv11  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV12  rv11  rv12  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV13  rv12  rv13  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV14  rv13  rv14  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV15  rv14  rv15  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV16  rv15  rv16  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV17  rv16  rv17  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV18  rv17  rv18  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV19  rv18  rv19  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV20  rv19  rv20  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV21  rv20  rv21  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV22  rv21  rv22  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV23  rv22  rv23  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV24  rv23  rv24  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV25  rv24  rv25  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV26  rv25  rv26  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV27  rv26  rv27  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV28  rv27  rv28  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV29  rv28  rv29  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV30  rv29  rv30  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV31  rv30  rv31  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV32  rv31  rv32  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor
XRV33  rv32  VSSA  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                           $ unit resistor

* PMOS mirror of self-cascoded pairs. The upper devices hold both lower ones at
* the same V_SD whatever D1 does, and need no bias. A stacked-diode cascode, as in
* ptat_ref, leaves too little room above D1 at ss, 1.62 V.
XMP1   p1    vgp   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2    l=6   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ long for matching
XMP1C  vgp   vgp   p1    VDDA  sky130_fd_pr__pfet_01v8_lvt w=24   l=3   ad=6.96 as=6.96 pd=48.58 ps=48.58  $ W/L 24 times XMP1, long for low DIBL
XMP2   p2    vgp   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2    l=6   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ twin of XMP1
XMP2C  D1    vgp   p2    VDDA  sky130_fd_pr__pfet_01v8_lvt w=24   l=3   ad=6.96 as=6.96 pd=48.58 ps=48.58  $ twin of XMP1C

* compensation
XCC    VSSA  D1    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=10   l=10  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ about 0.85 pF, dominant pole at D1

* cascode bias
XMPB   VCN   vgp   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=12  ad=0.15 as=0.15 pd=1.58  ps=1.58   $ about 4.5 nA, enough to hold VCN
* The bias diode is two L = 10 um halves because the single L = 20 um device
* evaluates to NaN at zero bias at ss, 0 C, which stops the power-up transient.
XMNB1  VCN   VCN   nb    VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=10  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ narrow and long, sits above the cascodes' V_GS
XMNB2  nb    VCN   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=10  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ lower half of the bias diode

* output copy into IBV
XMO    xo    g1    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=4    l=3   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ twin of XM1
XMOC   IBV   VCN   xo    VSSA  sky130_fd_pr__nfet_01v8_lvt w=8    l=4   ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twin of XM1C

* start-up
* The sense copy holds kg low while the reference runs. The weak pull-up is a
* PMOS diode under a PMOS gated by VCN, so it conducts nA with the cascode bias
* down and shuts to pA once VCN is up. The kick runs from vgp to g1, beside the
* follower, because a kick that pulls vgp to VSSA starves XM2 and holds the loop
* in the kick state.
XMU1   su    su    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42   $ weak diode, nA with kg low and VCN down
XMU2   kg    VCN   su    VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42   $ shut by VCN once the reference runs
XMS    ks    g1    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1.2  l=3   ad=0.35 as=0.35 pd=2.98  ps=2.98   $ sense copy, 0.3 of XM1, 5.7 nA at 19 nA
XMSC   kg    VCN   ks    VSSA  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=1   ad=0.35 as=0.35 pd=2.98  ps=2.98   $ cascode, no sense with the cascodes off
XMK    vgp   kg    g1    VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42   $ kick, off at V_GS of -0.45 V once running

.ends vth_ref_core
