* ==============================================================================
* vthp_ref.spice  V_SG/R PMOS threshold-referenced current source
* ==============================================================================

* ------------------------------------------------------------------------------
* Core with the loop opened at the sink's gate line
* ------------------------------------------------------------------------------
* The level above joins H to HG. The loop bench drives the two apart.

.subckt vthp_ref_core VDDA VSSA IBVP EN_P H HG

* sense device
XMP    d     g     VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=4    l=3   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ V_SG,P = 0.92 V at 24 nA on 72 units

* R_VP, 75 units from VDDA to g. The count sets the cell's total at ff_hot, 0 C,
* where the resistor is low and V_SG,P high, under its 100 nA.
XR01   VDDA  rp01  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR02   rp01  rp02  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR03   rp02  rp03  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR04   rp03  rp04  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR05   rp04  rp05  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR06   rp05  rp06  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR07   rp06  rp07  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR08   rp07  rp08  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR09   rp08  rp09  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR10   rp09  rp10  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR11   rp10  rp11  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR12   rp11  rp12  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR13   rp12  rp13  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR14   rp13  rp14  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR15   rp14  rp15  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR16   rp15  rp16  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR17   rp16  rp17  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR18   rp17  rp18  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR19   rp18  rp19  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR20   rp19  rp20  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR21   rp20  rp21  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR22   rp21  rp22  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR23   rp22  rp23  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR24   rp23  rp24  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR25   rp24  rp25  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR26   rp25  rp26  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR27   rp26  rp27  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR28   rp27  rp28  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR29   rp28  rp29  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR30   rp29  rp30  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR31   rp30  rp31  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR32   rp31  rp32  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR33   rp32  rp33  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR34   rp33  rp34  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR35   rp34  rp35  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR36   rp35  rp36  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR37   rp36  rp37  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR38   rp37  rp38  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR39   rp38  rp39  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR40   rp39  rp40  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR41   rp40  rp41  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR42   rp41  rp42  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR43   rp42  rp43  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR44   rp43  rp44  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR45   rp44  rp45  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR46   rp45  rp46  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR47   rp46  rp47  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR48   rp47  rp48  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR49   rp48  rp49  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR50   rp49  rp50  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR51   rp50  rp51  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR52   rp51  rp52  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR53   rp52  rp53  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR54   rp53  rp54  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR55   rp54  rp55  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR56   rp55  rp56  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR57   rp56  rp57  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR58   rp57  rp58  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR59   rp58  rp59  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR60   rp59  rp60  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR61   rp60  rp61  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR62   rp61  rp62  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR63   rp62  rp63  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR64   rp63  rp64  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR65   rp64  rp65  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR66   rp65  rp66  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR67   rp66  rp67  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR68   rp67  rp68  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR69   rp68  rp69  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR70   rp69  rp70  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR71   rp70  rp71  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR72   rp71  rp72  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR73   rp72  rp73  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR74   rp73  rp74  VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor
XR75   rp74  g     VSSA  sky130_fd_pr__res_xhigh_po  w=0.35 l=73                                            $ unit resistor

* sense diode and its copies, self-cascoded so that every lower device sits at
* the same V_DS whatever its drain does. The copies are whole units, because
* one wide device ratioed by W misses 1/8 by its narrow-width threshold.
* The cascodes are W/L 160 times the lower unit, which sets that V_DS near
* 5 U_T. At 24 times it sat at 3 U_T, where IBVP followed its own drain by
* 0.5 % from 1.62 to 1.98 V. They are short to keep the gate area on d small,
* because W/L 6 at L = 1 um slowed start-up at ss_cold, 0 C to 320 us.
XND1   n1    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ unit, long for matching
XND2   n1    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ unit
XND3   n1    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ unit
XND4   n1    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ unit
XND5   n1    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ unit
XND6   n1    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ unit
XND7   n1    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ unit
XND8   n1    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ unit
XNDC1  d     d     n1    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit, W/L 160 times XND
XNDC2  d     d     n1    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
XNDC3  d     d     n1    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
XNDC4  d     d     n1    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
XNDC5  d     d     n1    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
XNDC6  d     d     n1    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
XNDC7  d     d     n1    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
XNDC8  d     d     n1    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
XNH    nh    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ one unit, 1/8 of the sense current into H
XNHC   H     d     nh    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit

* sink under R_VP and its 1/8 twin
* The twin's cascode has its gate on g, so the twin starves with the sink once g
* falls near VSSA. A saturated twin there would feed H more than the sense copy
* drains, which holds a second state with g at VSSA and microamperes in XMP.
* The sink has the same cascode, so both sit one lvt V_GS under g and an NFET
* shift moves their drains together.
XMS1   ms    HG    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ unit, long for low DIBL
XMS2   ms    HG    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ unit
XMS3   ms    HG    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ unit
XMS4   ms    HG    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ unit
XMS5   ms    HG    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ unit
XMS6   ms    HG    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ unit
XMS7   ms    HG    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ unit
XMS8   ms    HG    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ unit
XMSC1  g     g     ms    VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ eight twins of XMTC, one per sink unit
XMSC2  g     g     ms    VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ twin of XMTC
XMSC3  g     g     ms    VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ twin of XMTC
XMSC4  g     g     ms    VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ twin of XMTC
XMSC5  g     g     ms    VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ twin of XMTC
XMSC6  g     g     ms    VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ twin of XMTC
XMSC7  g     g     ms    VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ twin of XMTC
XMSC8  g     g     ms    VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ twin of XMTC
XMT    t     HG    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ one unit, 1/8 of the sink
XMTC   q     g     t     VSSA  sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ lvt, leaves the twin over 0.1 V at ss_cold

* PMOS copy of the resistor's share into H
* Both halves are self-cascoded, so XPH sits at the V_SD of XPQ while H stays
* near the sink's V_GS and q follows VDDA. Without it the copy grew by 0.7 %
* from 1.62 to 1.98 V. Every device is standard Vt and long, because an lvt
* diode at 87 mV cancelled most of a PFET shift at fs_low, 70 C.
XPQ    pq    q     VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ diode, long for matching
XPH    ph    q     VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ twin of XPQ
XPQC   q     q     pq    VDDA  sky130_fd_pr__pfet_01v8     w=6    l=1   ad=1.74 as=1.74 pd=13.58 ps=13.58 $ self-cascode, W/L 48 times XPQ
XPHC   H     q     ph    VDDA  sky130_fd_pr__pfet_01v8     w=6    l=1   ad=1.74 as=1.74 pd=13.58 ps=13.58 $ twin of XPQC

* compensation
* H drives the sink, so a Miller capacitor from H to g splits the poles. The
* twin's copy adds positive feedback at H, which a grounded capacitor at H would
* have to outweigh with several pF.
XCC    H     g     sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                       $ about 0.2 pF, PM over 74 degrees

* output copy into IBVP
XNO1   no    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ twin of XND
XNO2   no    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ twin of XND
XNO3   no    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ twin of XND
XNO4   no    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ twin of XND
XNO5   no    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ twin of XND
XNO6   no    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ twin of XND
XNO7   no    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ twin of XND
XNO8   no    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ twin of XND
XNOC1  IBVP  d     no    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of XNDC
XNOC2  IBVP  d     no    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of XNDC
XNOC3  IBVP  d     no    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of XNDC
XNOC4  IBVP  d     no    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of XNDC
XNOC5  IBVP  d     no    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of XNDC
XNOC6  IBVP  d     no    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of XNDC
XNOC7  IBVP  d     no    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of XNDC
XNOC8  IBVP  d     no    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of XNDC

* enable
XIP    enb   EN_P  VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter, minimum size
XIN    enb   EN_P  VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter, minimum size
XHD    H     enb   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ holds the sink off, so the loop rests at zero

* start-up
* The sense copy holds kg low while the reference runs. The pull-up draws its
* current from g, so it is limited by R_VP and conducts while g sits near VDDA.
* Its gates on HG shut it once g has fallen by V_SG,P and HG has risen to the
* sink's V_GS, and high-Vt devices keep it shut at ff_hot. A pull-up gated by
* HG alone from VDDA sees only the logarithm of the current and released the
* kick at under 1 nA. The kick feeds H from g, so that g falls as H rises.
XUE    ue    enb   g     VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ enable switch, off with EN_P low
XU1    u1    HG    ue    VDDA  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=10  ad=0.12 as=0.12 pd=1.42  ps=1.42  $ first of four in series, long for pA once running
XU2    u2    HG    u1    VDDA  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=10  ad=0.12 as=0.12 pd=1.42  ps=1.42  $ second quarter of the pull-up
XU3    u3    HG    u2    VDDA  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=10  ad=0.12 as=0.12 pd=1.42  ps=1.42  $ third quarter of the pull-up
XU4    kg    HG    u3    VDDA  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=10  ad=0.12 as=0.12 pd=1.42  ps=1.42  $ last quarter of the pull-up
XNS1   ns    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ sense copy, half of XND
XNS2   ns    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ unit
XNS3   ns    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ unit
XNS4   ns    d     VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=8   ad=0.14 as=0.14 pd=1.58  ps=1.58  $ unit
XNSC1  kg    d     ns    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of XNDC
XNSC2  kg    d     ns    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
XNSC3  kg    d     ns    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
XNSC4  kg    d     ns    VSSA  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode unit
XKD    kg    enb   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ holds kg low with EN_P low
XK     g     kg    H     VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42  $ kick, long so it starts the loop without a burst

.ends vthp_ref_core

* ------------------------------------------------------------------------------
* Closed reference
* ------------------------------------------------------------------------------

.subckt vthp_ref VDDA VSSA IBVP EN_P
XCORE  VDDA  VSSA  IBVP  EN_P  h     h     vthp_ref_core
.ends vthp_ref
