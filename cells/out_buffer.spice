* ==============================================================================
* out_buffer.spice  oscillator output buffer to the logic
* ==============================================================================

.subckt out_buffer VDDA VSSA EN IN OUT

* ------------------------------------------------------------------------------
* Current-starved first stage
* ------------------------------------------------------------------------------
* The pull-up is a weak PMOS, so S1 falls once XN1 sinks a few uA and the trip
* sits at an NMOS V_GS. XPI opens the pull-up while IN is high, so the stage draws
* no current through the pulse. EN low opens the pull-down, and XPE holds S1 at
* VDDA whatever IN does.
XP1   SP    VSSA VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=5   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ starved pull-up, l = 5 is enough once XPI removes its pulse current
XPI   S1    IN   SP   VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ pull-up off through the pulse, short for little load on IN
XN1   S1    IN   NE   VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ input
XNE   NE    EN   VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ enable
XPE   S1    EN   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ holds S1 at VDDA with EN low

* ------------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------------
XP2   S2    S1   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ small, follows the slow S1 edge
XN2   S2    S1   VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ small, follows the slow S1 edge
XP3   S3    S2   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ small
XN3   S3    S2   VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ small
XP4   OUT   S3   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.24  as=0.24  pd=2.42  ps=2.42   $ drives a few fF
XN4   OUT   S3   VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ drives a few fF

.ends out_buffer
