* ==============================================================================
* mirror_bank.spice  cascoded PMOS mirror bank with enable
* ==============================================================================

.subckt mirror_bank VDDA VSSA IBP IBV EN RAMP_P CMP_P RAMP_V CMP_V

* ------------------------------------------------------------------------------
* Cascode bias, 5 nA copy and 5 nA diode
* ------------------------------------------------------------------------------
* The diode XPB1-XPB2 runs at about 20 times the cascode's current density, so
* VCP leaves the mirror devices about 0.15 V of V_SD, below the mirror's own V_SG
* at ff_hot (0.34 V) as the input cascode needs.
XPC1  NCA   IBP   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=20  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 5 nA copy of the P input
XPC2  NCD   IBP   NCA  VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=20  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ in series, 2.5 mirror lengths
XPC3  NCB   ENB   NCD  VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ bias switch
XNC1  NCB   NCB   VSSA VSSA sky130_fd_pr__nfet_01v8     w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ sink diode
XNC2  VCP   NCB   VSSA VSSA sky130_fd_pr__nfet_01v8     w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1:1 sink
XPB0  NCE   ENB   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ bias switch
XPB1  NCC   VCP   NCE  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19  ad=0.12  as=0.12  pd=1.42  ps=1.42   $ weak diode, upper half
XPB2  VCP   VCP   NCC  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19  ad=0.12  as=0.12  pd=1.42  ps=1.42   $ weak diode, lower half
XCB1  VSSA  VCP   VSSA VSSA sky130_fd_pr__nfet_01v8     w=2    l=3   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ VCP decoupling, 50 fF

* With EN low the bias branches are off and VCP is held at VSSA, so the input
* cascodes act as closed switches and the input diodes still carry their current.
XENP  ENB   EN    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ EN inverter
XENN  ENB   EN    VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ EN inverter
XCBD  VCP   ENB   VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ holds VCP low

* ------------------------------------------------------------------------------
* Enable switches on the output cascode gates
* ------------------------------------------------------------------------------
* The passes are PMOS because VCP sits only about 0.38 V below VDDA. An NMOS pass
* there was barely on, and junction leakage at 70 C pulled VCOP 23 mV further
* below VCP at 1.98 V than at 1.62 V, which raised the copies by 0.7% (fs, 70 C).
XSP1  VCP   ENB   VCOP VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ pass, PMOS to carry VCP whole
XSP2  VCOP  EN    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ off pull-up
XSV1  VCP   ENB   VCOV VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ pass, PMOS to carry VCP whole
XSV2  VCOV  EN    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ off pull-up

* ------------------------------------------------------------------------------
* P channel: input diode (2 units), RAMP_P (2 units), CMP_P (1 unit)
* ------------------------------------------------------------------------------
* A unit is an lvt w=1 l=16 mirror device under an lvt w=1 l=4 cascode at
* 12.5 nA. The cascode is long so that it leaks little with its gate at VDDA.
XPI1  NPI   IBP   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror unit
XPI2  NPI   IBP   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror unit
XPI3  IBP   VCP   NPI  VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode unit
XPI4  IBP   VCP   NPI  VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode unit

XPR1  NPR   IBP   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror unit
XPR2  NPR   IBP   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror unit
XPR3  RAMP_P VCOP NPR  VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode unit
XPR4  RAMP_P VCOP NPR  VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode unit

XPK1  NPK   IBP   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror unit
XPK2  CMP_P VCOP  NPK  VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode unit

* ------------------------------------------------------------------------------
* V channel: input diode (2 units), RAMP_V (2 units), CMP_V (1 unit)
* ------------------------------------------------------------------------------
XVI1  NVI   IBV   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror unit
XVI2  NVI   IBV   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror unit
XVI3  IBV   VCP   NVI  VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode unit
XVI4  IBV   VCP   NVI  VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode unit

XVR1  NVR   IBV   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror unit
XVR2  NVR   IBV   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror unit
XVR3  RAMP_V VCOV NVR  VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode unit
XVR4  RAMP_V VCOV NVR  VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode unit

XVK1  NVK   IBV   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror unit
XVK2  CMP_V VCOV  NVK  VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode unit

.ends mirror_bank
