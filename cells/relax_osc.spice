* ==============================================================================
* relax_osc.spice  MIM-ramp relaxation oscillator
* ==============================================================================

.subckt relax_osc VDDA VSSA VREF EN IRAMP ICMP OUT

* ------------------------------------------------------------------------------
* Ramp and reset
* ------------------------------------------------------------------------------
XCR   IRAMP VSSA      sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                $ 0.52 pF ramp
XNRS  IRAMP OUT  VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ reset, small charge, long for low leakage

* ------------------------------------------------------------------------------
* Local VREF filter
* ------------------------------------------------------------------------------
* The series element is two NMOS in triode, not a poly unit, because the model of
* res_xhigh_po has a false solution near 12 V here with EN high through the ramp.
* It is split in two L = 10 um halves because one L = 20 um device evaluates to
* NaN at zero bias at ss, 0 C.
XRF1  VRM   VDDA VREF VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=10  ad=0.12  as=0.12  pd=1.42  ps=1.42   $ about 0.12 MOhm at V_GS = 1.3 V
XRF2  VRL   VDDA VRM  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=10  ad=0.12  as=0.12  pd=1.42  ps=1.42   $ second half
XCF   VRL   VSSA      sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                $ 0.2 pF

* ------------------------------------------------------------------------------
* Comparator bias
* ------------------------------------------------------------------------------
* ICMP biases the release discharge XND2 in weak inversion, and each trip kicks
* it by 10 to 20 mV through the gates on it, by more at 1.98 V because the latch
* nodes start from a higher Y. XCI holds it, because a kick of 15 mV raises the
* release current by about half.
XND   ICMP  ICMP VSSA VSSA sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ ICMP diode, 12.5 nA
XCI   ICMP  VSSA      sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                $ 0.46 pF over the bias rows, about doubles ICMP's capacitance and so halves the kick
XNB   NBC   ICMP VSSA VSSA sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1:2, 6.25 nA
XNBC  PB    VRL  NBC  VSSA sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode from VRL, V_DS of XNB set apart from VDDA
XPD   PB    PB   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ local PMOS diode, one unit
XPT1  TAIL  PB   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ tail unit
XPT2  TAIL  PB   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ tail unit
XPT3  TAIL  PB   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ tail unit
XPT4  TAIL  PB   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ tail unit

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* The load and XN2 are identical lvt units, two a load side at 12.5 nA and XN2
* at the 6.25 nA of XP2, so that XN2 trips with X balanced at XA. The load is
* lvt for the input pair's V_SD: at fs, 70 C the tail sits only 60 mV
* above VREF, and a standard-Vt load left it in triode with a gain of 1 to 2.
XPA   XA    IRAMP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ ramp input
XPB   X     VRL  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ reference input
XNLA1 XA    XA   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ load diode unit, short for little charge on XA
XNLA2 XA    XA   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ load diode unit
XNLB1 X     XA   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ load mirror unit
XNLB2 X     XA   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ load mirror unit

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* XNF latches OUT high once Y falls past the inverter, and XPR releases it when
* RB has fallen by one lvt V_SG. RB falls at 0.1 uA and recovers at 6 nA, so XPR
* holds Y high until OUT has settled. XPR is long and weaker than XN2, because a
* trip with RB still low (EN high through the supply ramp) otherwise leaves the
* two fighting with Y at mid-rail and the ramp never reset.
XN2   YC    X    VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ one load unit at the load's density, short for little charge on X
XN2C  Y     VDDA YC   VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ cascode, keeps Miller charge off X
XP2   Y     PB   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ one unit, 6 nA hold
XNF   Y     OUT  NF   VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ latch
XNFL  NF    ICMP VSSA VSSA sky130_fd_pr__nfet_01v8     w=16   l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ limits the latch to about 0.1 uA
XPR   Y     RB   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ release, long so that XN2 wins while X is high
XPO   OUT   Y    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.24  as=0.24  pd=2.42  ps=2.42   $ output inverter
XNO   OUT   Y    NO   VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ output inverter
XNOL  NO    VDDA VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ limits crowbar to a few uA
XNXR  X     OUT  VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ clears X during reset

* ------------------------------------------------------------------------------
* Release delay
* ------------------------------------------------------------------------------
* XND2 runs in weak inversion at l = 1, where its drain voltage raises its
* current, so RB fell faster at 1.98 V than at 1.62 V and the period moved with
* the supply in proportion to the capacitance on RB. XNDC holds its V_DS at about
* 0.1 V whatever VDDA is.
XPDL  RB    PB   RC   VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ one unit, 6 nA recharge
XPD1  RC    OUT  VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ recharge switch
XNDC  RB    ICMP NDC  VSSA sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ cascode from ICMP, lvt so that XND2 keeps about 0.1 V of V_DS; w = 2 keeps RB's drain small
XND2  NDC   ICMP ND   VSSA sky130_fd_pr__nfet_01v8     w=8    l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ release discharge, 0.1 uA at full V_DS, somewhat less behind XNDC
XND1  ND    OUT  VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ discharge switch

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XPE   ENB   EN   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ EN inverter
XNE   ENB   EN   VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ EN inverter
XNXC  X     ENB  VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ first stage off
XPPC  PB    EN   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ tail off
XNRC  IRAMP ENB  VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ ramp held at VSSA
XPYC  Y     EN   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ holds OUT low
* The release node is charged while EN is low, because its recharge source is off
* then. Left low, it holds Y at mid-rail through XPR at the first trip after EN
* rises, and the oscillator locks with the ramp above VREF (ss_cold, 0 C).
XPRC  RB    EN   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ release node held at VDDA

.ends relax_osc
