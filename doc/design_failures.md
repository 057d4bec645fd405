# mobilitysense design failures

Each note records a failure met while designing, its cause and the fix that is now in the design.

## 1. References

**The threshold reference never started.** The start-up kick held the PMOS gates low, which starved the
follower, and the discharge device watched the sense node g1, which never rose. The discharge is now keyed on
D1, which rises once the loop runs.

**The PTAT reference took 650 us to start at tt, 0 C.** The discharge was keyed on VGN and released the kick
before the cascode bias VCN was up, so the cascodes stayed off. The discharge is keyed on VCN and the kick
moved to vcp.

**The power-up transient failed at ss_cold.** An nfet_01v8 of W = 0.42 um and L = 20 um evaluates to NaN at
zero bias at ss, 0 C. The cascode bias diode is two L = 10 um halves.

**Both output currents moved over 2% from 1.62 to 1.98 V.** The V_SD mismatch of the PMOS mirrors went straight
to the output through channel-length modulation. The PTAT mirror has a stacked-diode cascode, the threshold
mirror has self-cascoded pairs, and the NMOS cascodes are 4 um long.

**The K side of the beta multiplier sat at V_DS = 35 mV.** Standard-threshold cascodes were biased from a
standard-threshold diode. The cascodes are lvt and now leave 0.17 to 0.20 V below them.

**The DC bench aborted at tt, 70 C with "out of range for ^".** Newton steps drove the voltage term of
res_xhigh_po into overflow. The DC and loop benches carry .nodeset lines near the operating point.

**The PTAT current was 29.9 nA instead of 25 nA.** V(R_P) came out at 1.2 U_T ln 8 rather than U_T ln 8,
because in the kit's model the threshold of the K side rises only about 0.26 V per volt of source-bulk
voltage, so part of the slope factor stays in V(R_P). R_P is five units instead of four, which gives 23.8 nA,
and the decoder uses the simulated V(R_P) / U_T of 2.47 in place of ln 8.

**The loop bench ran with no cells.** The sign-off tool includes only the cells that a deck instantiates by
name, and the bench instantiated the opened cores alone. The bench also instantiates a closed bias_core.

## 2. Conversion logic

**The co-simulation ran its transient twice.** A deck with both a .tran line and a .control block with run
makes ngspice -b run twice, and the second run found the Icarus image already used. The decks run one
transient only.

**Icarus did not compile the first testbench.** It has no arrays of unpacked structs. The plan of conversions
is held in parallel arrays.

**A clock edge counted twice in the logic.** An input between adc_bridge's two thresholds reaches Icarus as x,
and 0 to x to 1 is two rising edges there. Both thresholds are set to VDD/2.

**The image path could not sit in the bridge include.** ngspice expands no variable in sim_args and changes its
case. The including deck writes the d_cosim .model line with $ROOT, which the sign-off tool fills in and links
into the run folder.
