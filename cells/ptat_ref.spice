* ==============================================================================
* ptat_ref.spice  subthreshold beta-multiplier PTAT current reference
* ==============================================================================

* ------------------------------------------------------------------------------
* Core with the loop opened at the gates of the K = 8 side
* ------------------------------------------------------------------------------
* The level above joins VGN to VGK. The loop bench drives the two apart.

.subckt ptat_ref_core VDDA VSSA IBP VGN VGK VGPV

* unit side, cascoded diode
XMN1   xn1   VGN   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit, W/L 2 for weak inversion at 25 nA
XMN1C  VGN   VCN   xn1   VSSA  sky130_fd_pr__nfet_01v8_lvt w=12   l=4   ad=3.48 as=3.48 pd=24.58 ps=24.58  $ lvt for headroom, long for low DIBL

* K side, eight units for a common-centroid array
XMN2A  xn2   VGK   sr    VSSA  sky130_fd_pr__nfet_01v8     w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit
XMN2B  xn2   VGK   sr    VSSA  sky130_fd_pr__nfet_01v8     w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit
XMN2C  xn2   VGK   sr    VSSA  sky130_fd_pr__nfet_01v8     w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit
XMN2D  xn2   VGK   sr    VSSA  sky130_fd_pr__nfet_01v8     w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit
XMN2E  xn2   VGK   sr    VSSA  sky130_fd_pr__nfet_01v8     w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit
XMN2F  xn2   VGK   sr    VSSA  sky130_fd_pr__nfet_01v8     w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit
XMN2G  xn2   VGK   sr    VSSA  sky130_fd_pr__nfet_01v8     w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit
XMN2H  xn2   VGK   sr    VSSA  sky130_fd_pr__nfet_01v8     w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit
XMN2K  vcp   VCN   xn2   VSSA  sky130_fd_pr__nfet_01v8_lvt w=24   l=4   ad=6.96 as=6.96 pd=48.58 ps=48.58  $ twice XMN1C, lifts xn2 by the drop on R_P

* R_P, five units. V(R_P) is about 1.2 U_T ln 8 in the kit's model, because the
* K side's threshold rises only 0.26 V per volt of source-bulk voltage, so five
* units rather than four set 25 nA.
XRP1   sr    rp1   VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                        $ unit resistor
XRP2   rp1   rp2   VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                        $ unit resistor
XRP3   rp2   rp3   VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                        $ unit resistor
XRP4   rp3   rp4   VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                        $ unit resistor
XRP5   rp4   VSSA  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                        $ unit resistor

* PMOS mirror, cascoded by a stacked diode so that XMP1 and XMP2 see the same V_SD
XMP1   p1    vgp   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2    l=6   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ long for matching
XMP1C  VGN   vcp   p1    VDDA  sky130_fd_pr__pfet_01v8_lvt w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ wide for a low V_SG, keeps vcp above XMN2K's knee
XMP2   vgp   vgp   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2    l=6   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ diode, twin of XMP1
XMP2C  vcp   vcp   vgp   VDDA  sky130_fd_pr__pfet_01v8_lvt w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ diode, twin of XMP1C

* cascode bias
XMPB   VCN   vgp   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=12  ad=0.15 as=0.15 pd=1.58  ps=1.58   $ about 4.5 nA, enough to hold VCN
* The bias diode is two L = 10 um halves because the single L = 20 um device
* evaluates to NaN at zero bias at ss, 0 C, which stops the power-up transient.
XMNB1  VCN   VCN   nb    VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=10  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ narrow and long, sits above the cascodes' V_GS
XMNB2  nb    VCN   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=10  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ lower half of the bias diode

* output copy into IBP
XMNO   xo    VGN   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=6    l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ twin of XMN1
XMNOC  IBP   VCN   xo    VSSA  sky130_fd_pr__nfet_01v8_lvt w=12   l=4   ad=3.48 as=3.48 pd=24.58 ps=24.58  $ twin of XMN1C

* start-up
* The sense copy holds kg low while the reference runs. The pull-up is a copy of
* the threshold reference's current through its PMOS gate line VGPV, so it is a
* designed nA at every corner and temperature. A pull-up gated by this loop's own
* nodes stayed shut after a 100 us collapse at ss, 0 C, because VGN and VCN decay
* slowly at pA.
XMU1   su    VGPV  VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ with XMU2 about 1/25 of the threshold mirror, 1 nA
XMU2   kg    VGPV  su    VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ second half of the pull-up
XMS    ks    VGK   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=2    l=3   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ sense copy, 1/3 of a unit, 6 nA at 18.8 nA
XMSC   kg    VCN   ks    VSSA  sky130_fd_pr__nfet_01v8_lvt w=2    l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ cascode, no sense with the cascodes off
XMK    vcp   kg    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42   $ kick, standard Vt for low leakage

.ends ptat_ref_core
