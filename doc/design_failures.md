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

**The PTAT reference's source node rang below VSSA in the supply ramp.** On the extracted core at ss, 0 C, the
node sr at the top of R_P fell 13 mV below ground about 70 us into the 100 us ramp, after an overshoot to twice
its final value, and the first rail bound of 10 mV failed the conversion bench. No junction conducts at 13 mV,
while the model's false solutions sit volts outside the rails, so the bound of every bench is 50 mV.

**A collapsed PTAT reference never started again.** Each start-up was a one-shot on a MOS capacitor that the
running reference discharged, so the zero-current state stayed a DC solution. With both loops opened on their
loop-break pins and the gate sides held at VSSA for 100 us, the PTAT reference stayed dead at 0 C at every
corner. Both references now sense their own current. A copy of the running current holds the kick gate kg low,
and a weak pull-up lifts it while that current is missing (datasheet, section 1).

**A fixed PMOS pull-up could not serve both corners.** Diode chains of PMOS as the pull-up's bias were swept at
every corner, 0 and 70 C (schematic, hand-written decks that are not kept). Chains in strong inversion spread
by 3 to 16 times but carry hundreds of nA, while subthreshold chains spread by 75 to 1300 times between ss, 0 C
and ff, 70 C. A chain inside 2 nA at ff, 70 C gave about 10 pA at ss, 0 C, which restarted the reference in
500 us or more. The threshold reference's pull-up is therefore a PMOS diode under a PMOS gated by its own VCN,
which conducts nA with the cascode bias down and only 2 to 730 pA with the reference running.

**The same gated pull-up left the PTAT reference dead after a collapse at ss, 0 C.** Gated by VCN, and then by
VGN, it stayed nearly shut through the 100 us hold, because at pA both nodes decay slowly (VCN 0.46 V and VGN
0.32 V at the end of the hold, extracted core, tt and ss_cold at 0 C), and the loop then settled at zero. It
recovered on the schematic, whose kick gate carries less capacitance. The PTAT pull-up is now a PMOS copy of the
threshold reference's current through its gate line vgpv, 0.57 to 1.44 nA, which the PTAT reference's sense copy
(6.3 nA at its lowest current) beats by at least 4.4 times. A collapse of both references restarts the threshold
reference first and the PTAT reference from it.

**The sense copy on its gate alone held the kick off in a stuck state.** With the PTAT reference's copy fed only
from the loop's gate, the reference stuck at ss, 0 C after the supply ramp with VGN at 0.49 V, VCN at 0.11 V,
the cascodes off and no current, while the copy held kg low. Each copy now sits under a cascode on VCN, so it
senses nothing while the cascodes are off.

**A threshold kick that pulled vgp to VSSA latched.** Held on, it pulled vgp to 0.1 V, starved the follower XM2
and held the loop in the kick state. The kick now runs from vgp to g1 beside the follower, and with the
reference running its V_GS is about -0.45 V.

## 2. Drawn core

**The loop-break pairs coupled across the loop.** The first layout ran the VGN and VGK tracks side by side in one
channel, 14.9 fF apart (D1 and M2G 4.35 fF), which the loop bench would see as a path around the opened loop.
Each pair's nets sit at opposite ends of every shared channel and metal 3 column, with VSSA between, and the
coupling is now 1.28 and 0.54 fF.

**R_P's five units can't share the centre of the resistor row.** With 38 units and a dummy at each end, the row
has 40 strips and its centre falls between two strips, so an odd group can't be placed symmetrically. R_P sits
at strips 5, 12, 19, 27 and 34, two mirrored pairs and one unit beside the centre, and its centroid is 0.096 um
from R_V's, the least that whole positions allow. tests/test_layout.py holds it at that value and every
transistor group at zero.

## 3. Mirror bank, oscillators and buffers

**The output cascodes of the mirror bank leaked 19 nA at ff_hot with their gates at VDDA.** The lvt cascodes
were 2 um wide and 0.5 um long. They are 1 um wide and 4 um long, and an off output now leaks 0.39 nA.

**The input cascode of the mirror bank fell into triode at ff_hot.** The mirror's V_SG was only 0.26 V there.
The mirror devices are 16 um long and the bias diode is sized for 0.15 V of V_SD.

**A 4 um wide lvt comparator tail copied a 1 um diode at 2.6 to 1 instead of 4 to 1.** The narrow-width effect
of the lvt device changes its threshold with width. The tail is built from repeated 1 um units.

**The oscillator gave runt pulses with the ramp not discharged.** OUT cleared the first stage at once. A
current-limited latch with a timed release holds the reset until the ramp is at ground.

**The output inverter drew microamps at 1.98 V.** The release device let go early and left the latch node
at mid-rail. The recharge of the release node is limited to 6 nA.

**The output inverter drew 24 to 37 nA of crowbar current while latched.** The limiters fed from ICMP were too
weak. The latch limiter is stronger and the output inverter has a long NMOS limiter.

**Minimum-length PMOS leaked about 20 nA each at ff_hot with EN low.** Every switch is 0.5 um long, and the idle
current of the channels is now 3.5 nA at ff_hot.

**The oscillator locked up at ss_cold after EN rose.** The ramp floated to 1.4 V while EN was low. The ramp is
clamped to VSSA while EN is low.

**The comparator bias current rose 3.5% from 1.62 to 1.98 V.** The drain voltage of its mirror moved with
VDDA. The mirror is cascoded, with the cascode gate at the local VREF.

**The cascode bias of the mirror bank ran with EN low.** It drew 11 nA between conversions. It is switched off
and VCP is held at VSSA while EN is low.

**The threshold oscillator locked up at power-up at 0 C.** The release node of the comparator latch is
recharged from the bias that EN switches off, so it sat near ground until EN rose. At the first trip the release
PMOS held the latch node at mid-rail against the comparator, the output stopped half-way, and the ramp ran up to
1.58 V with no reset (conversion bench, ss_cold, 0 C, and a stall at tt and ff_hot, 0 C). The release node is
held at VDDA while EN is low.

**Both oscillators stopped with EN high through the supply ramp.** The ramp charged past VREF while the
supply was still rising, so the first trip came with the release node RB still low. The release PMOS XPR and
the latch's pull-down XN2 then fought over Y, which sat at mid-rail, and OUT never reset the ramp (tt, 0 C,
with the ramp at 1.76 V). The local VREF filter's res_xhigh_po unit also found its false solution near 12 V in
that run, which hid the lock-up. XPR is now 4 um long, so XN2 wins while X is high and the trip always resets the
ramp, and the filter's series element is an NMOS in triode. A series PMOS keyed on X, tried first, left
runt pulses that never discharged the ramp, and a 2 um XPR still stopped the PTAT oscillator at ff_hot,
70 C. The longer release raises the delay share from 3.8 to 5.4 % and its supply shift from 0.1 to 0.25 %
at tt (osc block bench, schematic). The powerup bench holds the case at every corner.

**A 20 um NMOS in the new VREF filter stopped the operating point at ss_cold.** The single w = 0.42 um,
l = 20 um device evaluates to NaN at zero bias at ss, 0 C, as the bias diode did. It is two L = 10 um halves.

**The oscillators did not start in the trim bench.** With EN high at the operating point, the comparator
latch rested in its reset state. The trim bench raises EN 5 us into the run, as the logic does.

**Trim frequencies moved 0.1% with the time step.** A 50 ns step read 0.11% above a 5 ns step, 25 ns read
0.07% and 10 ns 0.02%. The offset is nearly the same at every point, so the trim takes it out; the trim bench
uses 25 ns with reltol = 1e-4, which costs about 110 s a run.

**The comparator tripped up to 108 mV below VREF at fs, 1.62 V, 70 C.** The ramp input XPA ran out of drain
voltage. The input pair's tail sits one lvt PMOS V_SG above VREF, which is only 40 to 60 mV with fast PMOS at
70 C, while XA sat at the V_GS of the standard-Vt load, which slow NMOS raise. A +40 mV shift raises XA by
40 mV and leaves the tail where it is, so XPA went further into triode and the first stage lost what gain it
had. The low-Vt XN2 sinks XP2's 6.25 nA with X about 130 mV below XA, and that imbalance reached the input
nearly undivided. The flavour difference alone explains only the few mV seen at the other corners. The table
below gives the static trips and XPA's state at the trip before the repair. The trips, V_SD and margins come
from the osc_trip bench of commit cb0fe81 on the relax_osc of b487130 (`signoff sim
signoff/mobilitysense.toml osc_trip --corner fs_low`, schematic). The gains dX/dV_ramp and the tt figures come
from a DC sweep of the ramp clamp in a hand-written deck on the same top level, which is not kept.

| fs, 1.62 V | Trip less VREF | XPA V_SD at the trip | XPA V_DS - V_DSAT |
|---|---|---|---|
| 0 C, -40 mV | -7.3 mV | 161 mV | +120.3 mV |
| 0 C, nominal | -9.1 mV | 122 mV | +81.7 mV |
| 0 C, +40 mV | -13.3 mV | 84 mV | +43.2 mV |
| 70 C, -40 mV | -16.4 mV | 83 mV | +30.9 mV |
| 70 C, nominal | -31.6 mV | 46 mV | -7.7 mV |
| 70 C, +40 mV | -108.2 mV | 10 mV | -62.5 mV |

The first stage's gain at VREF was 2.3 at 70 C with nominal thresholds and 1.1 at +40 mV, while at tt,
1.8 V, 27 C the same pair had 0.29 V of V_SD and a gain of 21, and tripped 6.4 mV low. In the
oscillator the ramp overshoots the static trip by the comparator's delay, so the ramp peaks of doc/crossings.md
(0.492 and 0.434 V) lie 24 and 42 mV above these trips.

The load and XN2 are now identical lvt units (w = 0.42 um, l = 0.5 um), two a load side and one for XN2, so that
XN2 runs at the load's current density and trips with X at XA. The lvt load lowers XA by about 150 mV, which
leaves the pair about 0.15 V of V_SD and a gain of 9 at fs, 70 C, +40 mV. Longer units were tried first. At w = 1 um,
l = 2 um the gate charge on X and XA made the trip 823 ns late and the delay share 11% at fs_low, and at
w = 0.5 um, l = 1 um it was 481 ns and 7.8%. At l = 0.35 um the trip moved to -1.0 mV with a first-stage gain
of 7.8 at fs, 70 C, +40 mV. XN2 stays lvt and XPR keeps its length. With RB at ground, Y at VDDA / 2 and the ramp
at 0.6 V (ss, 0 C, 1.62 V, +40 mV, hand-written deck), XN2 sinks 12.4 uA against XPR's 3.3 uA, where the
previous XN2 sank 15.5 uA. The table below gives the trip less VREF after the repair (osc_trip bench of commit
c1907fb, `signoff sim signoff/mobilitysense.toml osc_trip --corner X`, schematic). XPA keeps 95 mV of saturation
margin at the trip at fs_low, 70 C, +40 mV, its worst case.

| Corner | 0 C, -40 mV | 0 C, nominal | 0 C, +40 mV | 70 C, -40 mV | 70 C, nominal | 70 C, +40 mV |
|---|---|---|---|---|---|---|
| tt | -0.38 mV | -0.35 mV | -0.32 mV | -0.62 mV | -0.59 mV | -0.57 mV |
| ss_cold | -0.27 mV | -0.23 mV | -0.19 mV | -0.57 mV | -0.53 mV | -0.49 mV |
| ff_hot | -0.56 mV | -0.53 mV | -0.51 mV | -0.80 mV | -0.78 mV | -0.77 mV |
| fs_low | -0.32 mV | -0.30 mV | -0.30 mV | -0.55 mV | -0.60 mV | -0.72 mV |

The repair costs delay, which the offset had hidden. The osc block bench at fixed 25 nA gives a delay share of
6.6% at tt, 1.8 V (5.5% before) and 6.9% at fs_low (1.1% before, with the ramp cut short by the offset). From
1.62 to 1.98 V at fs_low the period falls by 0.69%. The delay accounts for 0.28% of that (31 ns), and the
ramp's slope, set by the mirror bank's ramp copy, for 0.44%, as it did before the repair. The trim bench at
fs_low, 70 C now reads the -40 and +40 mV shifts 0.5 and 2.5 mV off (52 mV before), while the supply shift is
1.79 C (1.73 C before) against 1.5 C, most of it outside the oscillator. These runs are on the schematic of
the cell of commit c1907fb, which differs from the one simulated only in comments.

**The mirror bank's copies rose 0.7% from 1.62 to 1.98 V at fs, 70 C.** The output cascode gates VCOP and VCOV
were fed from VCP through NMOS passes, and VCP sits only about 0.38 V below VDDA there, so the passes were
barely on. Junction leakage at 70 C then held VCOP below VCP, by 23 mV more at 1.98 V than at 1.62 V, because
the pass's body effect grows with its source voltage. The output mirror devices gained that much V_SD and their
current rose with it. The passes are now PMOS with their gates on ENB, which carry VCP whole, and the EN-low
state is unchanged (outputs, bias and cascode gates as before, 0.40 nA of leakage a ramp output at ff_hot).
The copy_supply block bench holds the bank alone at a fixed 25 nA into IBP and IBV, each ramp output at
0.25 V and each comparator output into a replica of the oscillator's ICMP diode. The table below gives its
figures before and after (`signoff sim benches/blocks.toml copy_supply --corner X --schematic`, the cell of
commit aa3a464 and of commit 6a18a66, schematic).

| Corner | Change before | Change after | VCOP drop change, before | VCOP drop change, after |
|---|---|---|---|---|
| fs_low | +0.71% | +0.060% | 27.6 mV | 4.1 mV |
| ff_hot | +0.145% | +0.079% | not printed | 3.9 mV |

At fs_low, 1.62 V the signal-path devices keep these saturation margins, |V_DS| - max(|V_DSsat|, 4 U_T): the
input cascodes XPI3 and XVI3 6 mV, the input mirror devices 33 mV, the ramp copies 40 mV, the comparator
copies 39 mV and every output cascode more than 0.9 V. The input cascode is nearly in triode, which leaves the
input mirror 7 mV less V_SD than the copies and sets the copies 0.5% above 25 nA, a gain that the trim removes.
XPC1 reads -84 mV because it is the lower half of one long stacked device.

With the new passes the osc block bench (`signoff sim benches/blocks.toml osc --corner fs_low --at
vdd=1.62,1.98 --schematic`) gives a period change of -0.12% from 1.62 to 1.98 V (-0.69% before), of which
the ramp slope is -0.066% and the delay -0.055%. The delay moved less because the comparator copy no longer
moves. The trim bench at fs_low, 70 C (`signoff sim signoff/mobilitysense.toml trim --corner fs_low --at
temp=70`, extracted core with the other blocks on the schematic) reads a supply shift of 0.50 C (1.79 C
before), with f_P rising 0.27% from 1.62 to 1.98 V, a temperature error of -0.08 to 0.42 C and a threshold
reading -1.2 to 1.9 mV off. The references' own share there is +0.13% for IBP and +0.33% for IBV (core_startup
bench on the extracted core, `signoff sim signoff/bias_core.toml core_startup --corner fs_low --at
vdd=1.62,1.98`, IBP 27.383 to 27.419 nA). The powerup bench still counts at least 8 edges at fs_low and 6 at
ss_cold, at 0 and 70 C (`signoff sim signoff/mobilitysense.toml powerup --corner X`, schematic blocks).
The osc_trip bench at fs_low gives trips of -0.30 to -0.72 mV, as in the table above. The trim bench has not
been rerun at tt or ss_cold, nor at fs_low, 0 C.

**The repaired comparator's random offset outgrew the mismatch bench's trip search.** The lvt load and XN2 units
of w = 0.42 um, l = 0.5 um match poorly, and under mismatch the P comparator's trip lies 25 mV from VREF at one
sigma (-71 to +30 mV over 15 samples at tt, 0 C, `signoff sim signoff/mobilitysense.toml mismatch --corner tt
--samples 15` on commit af7b88e, schematic). Two samples of 30 tripped outside the search's 60 mV either side of
VREF and failed the bench. The search now spans 150 mV. The trim takes the offset out as a gain, and the
trimmed error under mismatch stays at 0.19 C at 3 sigma, but larger load units would cut the offset at the cost
of delay (823 ns at w = 1 um, l = 2 um).

## 4. Conversion logic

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

## 5. Benches

**The trim bench gave the decoder the resistor corner of the run.** The decoder was trimmed with the sheet
value that the run had restored, which silicon cannot know, so the temperature error at the res corners read
about 0.1 C better than it is. The decoder now always uses the card's nominal coefficient, and the worst
temperature error moved from -0.34 to -0.43 C (ff_hot, 70 C).

**An op after the threshold shift fell into a false operating point.** The resistor chain of the PTAT
reference reached 1.7 kV at tt, 70 C, +40 mV, and the transient that followed did not finish in 14 minutes.
The trim deck sets .nodeset values on the PTAT core, and stops with a clear message when the supply current at
the operating point exceeds 2 uA.

**The benches reached into bias_core's old hierarchy.** Once bias_core brought its loop-break pairs out as pins,
refs_dc stopped with too few parameters, the trim bench looked for vth_ref_core's xm1 and set nodesets on nets
that were gone, and the loop bench instanced cores that the extraction does not have. The trim bench now takes
its DC reference current from IBV through an ammeter, builds its NMOS list from the netlist it is given and
checks the count, and maps or drops its nodesets. The loop bench opens the loops on bias_core's pins.

**code_range could never fail.** Codes were saturated at 4095 before the row saw them. The trim bench prints the
count that the counter would need.

**The mismatch bench's unit-resistor check read the mismatch draw.** Under mismatch a single unit moves by about
0.9 % sigma, so the 0.1 % check against the card failed on the draw, not the coefficient. The check unit, like the
card's ramp capacitor, carries mult = 1e12, which enters the card only in its mismatch terms.

**Runs of operating points fell into false solutions.** In the mismatch bench some clamp values solved to IBV at
1 mV and resistor nodes far outside the rails, while a few microvolts away they solved correctly. Each operating
point is checked and solved again at three small offsets, and a failed retry still fails the bench. All
analyses run at reltol = 1e-5, because 1e-4 moved the delay share by 0.2 % between temperatures.

**Block benches timed the trip from a VREF that the ramp never reached.** At fs, 1.62 V, 70 C the comparator's
offset trips the ramp at 0.492 V, so the measure at 0.5 V found nothing. The trip is timed from 2 mV below the
ramp's peak when the peak is under VREF. osc_relax also ended before its seventh period at ff with high
resistors and capacitors, and now runs for 180 us.

**The recovery bench's hold pushed R_P's top node 220 mV below VSSA.** Pulling VGK to VSSA through a switch
within a microsecond coupled the K side's source sr below ground through the gate capacitance of the eight K
units, and the rail check failed. The bench now pulls both gate sides down through 10 MOhm, which still holds
them within 0.3 mV of VSSA for the last 10 us of the hold, and sr stays within 13 mV of the rails.

**The recovery bench's operating point overflowed res_xhigh_po at ss, 0 C.** The transient starts with every node
at VSSA under the supply ramp (uic), which is the bench's real initial state.

**A solver jump in the comparator latch counted as an oscillator edge.** The model bench's transistor read at
tt, 35 C (`signoff sim signoff/mobilitysense.toml model --corner tt --at temp=35`, commit 4503b86) read
40.41 C where the model read 34.94 C. At 423.9 us the PTAT oscillator's latch node Y fell from 1.80 to 0.44 V
within one 5.7 ns step while X stayed at 0.1 mV and the ramp stood at 0.20 V. Y is held by 6 nA and the latch has
a second stable state with OUT high, and the trapezoidal rule, which does not damp a stiff node, carried Y into
it. The ramp was reset early, so one period of the 20-period window was 4.52 us against 11.17 us, and f_P read
92.23 kHz against 89.50 kHz. The read deck of that run was simulated again to 500 us under the sign-off's
.spiceinit with only the integration method and step changed. Gear integration at 25, 50 and 100 ns and a
trapezoidal 5 ns step ran without a jump, with f_P of 89.54, 89.61, 90.10 and 89.37 kHz and 335, 287, 252 and
1078 s of CPU against 318 s for the trapezoidal 25 ns run. Every transient of the monitor now uses gear
integration (`[spice]` in `signoff/mobilitysense.toml` and `benches/blocks.toml`). Every measurement of
periods also checks each period of its window against the median of up to five periods either side and fails
on a departure of more than 2 %, naming the period's time (`benches/waveform.py`, `check_periods`), and the
mismatch and model benches fail when the buffer switches before its ramp reaches the trip or more than once in
their one-trip transient.

**Gear integration held the latch on its unstable balance after power-up.** With gear integration in every
transient, the powerup bench (EN high from the start of the supply ramp) read no edge of the PTAT oscillator at
tt, 0 C and ff_hot, 0 C in the clean-clone CI of commit 756166f. At tt, 0 C the first trip came at 102.7 us with
the release node RB at 0.99 V, so the release device was still on and fought XN2. Y stopped at 0.74 V and OUT at
0.53 V, the reset device stayed half on and the ramp crept up to 1.26 V by 600 us. The same deck ran normally
with gear at a 10 ns step and with trapezoidal integration at trtol = 1 and a 50 ns step, both of which flip
the latch at 102.7 us and give the next edges at 107.3 and 110.0 us. A balance of the latch is an unstable
equilibrium, and the backward-difference rule at a step much longer than the latch's regeneration time damps
the growing mode, so it holds the balance. The powerup bench now integrates with the trapezoidal rule at
trtol = 1, which costs about 8 % more time points than before. The benches that measure periods keep gear,
because in steady oscillation the ramp drives the latch through its trip.

## 6. Model and planted faults

**The body of res_xhigh_po makes no noise in .noise.** One unit of 0.53 MOhm gave 2 % of its 4kTR density,
which is the noise of its two contact heads alone, because the kit writes the body as a resistor whose value
depends on its own voltage. The model bench's noise run replaces every unit by a plain resistor of the card's
value at the run's temperature, and prints the kit unit's share (unit_noise_share) in every run.

**The first three circuit slips tried for the model-moving fault were trimmed away or stopped the bench.** Each
was a one-net change in the analog top, which the model bench's block runs do not use, run through the model
bench at tt (limit 0.5 C).

| Slip | model.agreement_c | Why |
|---|---|---|
| Comparator bias pins of the two oscillators crossed | 0.127 C at 35 C | the delay share, 6.5 %, follows I_P / I_V, which is nearly straight in T, so the trim takes it out |
| Both comparators biased from cmp_p, cmp_v left open | 0.123 C at 35 C | as above, and the two oscillators did not lock where their rates cross |
| PTAT comparator's reference on d1 (about 1 V) | no value | the PTAT oscillator ran at half rate, too slow for the transistor runs' fixed length |
| PTAT comparator's reference on vgn | 0.75, 0.77, 0.93 C at 0, 35, 70 C | the trip falls 1 mV/K, so 1 / V_trip bends by more than the trim removes |
| PTAT comparator's reference on cmp_v | 1.03, 1.32, 1.41 C at 0, 35, 70 C | as above, on a lower node |

The fourth is planted (tests/faults/vref_from_core.patch). The clean design reads 0.025 C at 35 C in the same
bench.

**An operating point of the mismatch bench fell into the threshold reference's zero-current solution.** At
ss_cold, sample 9, the 60 C trim run solved its first operating point with 24.7 nA out of IBV and every later one
with 0.16 nA, and retries a few microvolts away fell into the same state. The threshold reference's start-up is a
one-shot on a capacitor, so with the kick's gate floating the dead state is a DC solution, and an operating
point after an alter can find it. The bench fails as it should, so the mismatch spread at ss_cold is not
recorded. Not fixed.

## 7. Drawn bank, oscillator and buffer

**The bank's supply bench could not run on the extraction.** benches/copy_supply.sp read each device's V_DS and
V_DSAT by its schematic name, and the extracted netlist names its devices afresh, so ngspice stopped with "no
such device or model name". The bench takes each V_SD from node voltages and prints the margin as V_SD less
4 U_T. On the schematic the mirror units' V_DSAT reads up to 10 mV above 4 U_T.

**The first bank drawing loaded the ramp node with 28.5 fF of wiring.** About 100 um of met2 tracks ran beside
the mirror's inner nodes, 5.5 % of the 0.52 pF ramp capacitor. Each row now ends flush against the met3
columns, and the extraction gives RAMP_P 10.7 fF, CMP_P 7.5 fF, IBP 70.9 fF and EN 10.6 fF.

**The drawn output buffer drew 25.4 nA against its 24 nA.** The starved pull-up XP1 carried about 0.54 uA for
the whole output pulse (110 fC a period), and the wiring on S2, S3 and OUT added about 8 nA. Stacking XP1 saved
little, because S1 then rose more slowly and the inverters' crossover current took back most of the saving
(21.0 nA with two l = 20 um units, 20.9 nA with three). A keeper on S1 raised the current to 27.8 nA, and XP1's
gate on IN (13.1 nA) would have put its 20 um gate on the oscillator's output. The pull-up is now switched off
by IN through XPI for the whole pulse, with XPE holding S1 at VDDA while EN is low and XP1 shortened to
l = 5 um, which gives 8.73 nA at tt on the extraction (`signoff run signoff/out_buffer.toml`).

**The first oscillator drawing moved with the supply three times as much as its schematic.** The extracted
osc_supply row read -0.72 % at tt, 0 C against -0.19 % on the schematic, because long tracks to the columns
loaded RB (17 fF), OUT (26 fF), Y (19 fF), X (21 fF) and XA (23 fF). The latch and release nodes now cross
between adjacent rows on short met3 links inside the stack, with quiet nets placed between moving ones.

**The release discharge rose with VDDA.** XND2 runs in weak inversion at l = 1 um, where its drain voltage
raises its current, so RB fell up to 18 % faster at 1.98 V and the pulse length, and with it the period, moved
with the supply. The cascode XNDC from ICMP holds XND2's V_DS near 0.1 V, which takes the schematic's change at
tt, 0 C from -0.19 % to -0.04 %.

**Each trip kicked ICMP.** The gates on ICMP kick it by 10 to 20 mV at every trip, more at 1.98 V, and the release
current follows its gate, which gave -0.55 % at ss_cold, 0 C on the extraction. XCI (0.46 pF on cap_mim_m3_1,
drawn over the bias rows) about doubles ICMP's capacitance, and its tracks run between the rails. The drawn
oscillator then reads -0.33 % at worst, at ss_cold, 0 C (`signoff run signoff/relax_osc.toml` in the
clean-clone CI of d382fd9).

**The first supply bench stopped before its cycles were in.** A 290 us stop time gave fewer than 21 periods at
ss_cold. The three supplies run side by side in one 380 us transient.

**The oscillator bench misread the output edge.** At its 10 ns step limit benches/osc.sp read the oscillator's
rise time as 1.06 to 5 ns, depending on where the steps fell. With a 0.25 ns limit it is 4.59 ns after a foot
of about 10 ns, which is what the buffer bench's stimulus copies. Edge figures are read only with a fine step.

**The supply current misses its stretch goal of 0.3 uA.** Three changes were tried at tt, 1.8 V, 27 C with the
conversion bench (`signoff sim signoff/mobilitysense.toml conversion --corner tt`, bias core, bank and buffers
extracted, oscillators on the schematic, 100 ns step), against 0.3352 uA before them.

| Change | iavg_ua | Result |
|---|---|---|
| Output buffer's pull-up switched off by IN through the pulse | 0.3275 | kept |
| Comparator tail halved with one load unit a side (XPT3, XPT4, XNLA2, XNLB2 removed), on top of the buffer | 0.3040 | not kept, because one unit a side can't be drawn common centroid |
| Comparator bias halved (XNB w = 1), on top of the buffer, which halves the tail, the latch hold and the release recharge | 0.2957 | not kept: the trim bench's read at tt, 70 C, 1.8 V failed its period check with an 8.16 us period among 11.38 us ones at 139.2 us, an extra edge that was not traced further |

The row stays printed as missed.

**The trim bench's shifted operating point fell into the resistor's false solution.** In the clean-clone CI of
a951750, with every block extracted, the +40 mV run at ff_hot, 70 C solved its operating point with a PTAT
resistor node 1.7 kV outside the rails and 29.4 uA from the supply, so the bench stopped and four trim rows had
no value there. As in the mismatch bench, such a solution is now solved again with the supply moved by 3, -11
and 29 uV in turn, and each rejected solution is printed as op_rejected. Any other false solution still fails
the run. The same point then solved at the first nudge and met every trim row (`signoff sim
signoff/mobilitysense.toml trim --corner ff_hot --at temp=70`, temperature error 0.009 to 0.172 C, threshold
error -2.55 to +1.69 mV).

## 8. PMOS threshold reference

These notes come from the schematic of vthp_ref, run with `signoff sim benches/blocks.toml BENCH --corner C
--schematic --at temp=T`.

**A pull-up gated by the sink's gate line from VDDA released the kick at under 1 nA.** The first start-up used a
PMOS diode under a PMOS gated by HG, both from VDDA. HG moves with the logarithm of the current, so at tt, 27 C
the sense copy won against the pull-up at about 0.1 nA. After the first kick overshot, the loop fell to that
state and crawled for 200 us before it ran (vthp_startup, settle_us = 222). The pull-up now draws its current
from g through R_VP, so it follows g, which falls linearly with the current, and its four long high-Vt devices
keep it at 1 to 7 pA once running.

**A kick of L = 1 um made the loop relax in bursts.** With the kick from g to H at w = 0.42, l = 1 um, each kick
discharged the Miller capacitor, the sense current overshot to 3 uA, the sense copy pulled H to VSSA and the
loop collapsed, so that the pull-up kicked again. IBVP read 987 nA at the end of the ff_hot, 0 C run and 346 nA
at fs_low, 70 C. An L = 8 um kick starts the loop without the burst. A kick that pulled the PMOS diode node q
instead relaxed in the same way.

**A wide device ratioed by W set the current 13 % above V_SG,P / R_VP.** The sink (w = 8) and its twin (w = 1),
and the sense diode (w = 4) and its copy into H (w = 0.5), missed 1/8 by their narrow-width thresholds, so IBVP
read 28.5 nA at tt, 27 C against 25.2 nA from the resistor. Every ratioed device is now made of whole units, and
the sense current was then within 2.7 % of the sink's at every corner (vthp_loop, sense_sink_pct), a figure that
the PMOS mirror's repair below moved.

**A Miller capacitor of 0.1 pF left 49 degrees of phase margin at tt.** The twin's copy into H is positive
feedback, so H has a negative conductance of 1/8 of the sink's g_m. A capacitor from H to g of 0.2 pF splits the
poles and leaves 74.5 to 84.3 degrees at every corner, 0 and 70 C.

**68 units of R_VP put the cell over 100 nA at ff_hot, 0 C.** The resistor is 15 % low there and V_SG,P is 0.97
V, so IBVP was 31.9 nA and the cell drew 102 nA in all. R_VP is 72 units, which sets 23.8 nA at tt, 27 C and
96.1 nA at ff_hot, 0 C.

**An lvt PMOS mirror diode cancelled most of a PFET shift at fs_low, 70 C.** With every PFET at delvto +40 mV,
IBVP moved by -1.75 % there while V_SG,P moved by -41.5 mV (vthp_dc at commit cf96919), against -4.3 to -5.2 %
elsewhere. The operating points, printed from the deck that `signoff sim` wrote for that run, showed the diode
XPQ (pfet_01v8_lvt, W/L 1/8) carrying 2.4 nA at V_SG = V_SD = 125 mV, and at 87 mV after the shift, under 4 U_T,
so its current depended on its own V_SD while its twin XPH sat at 1.19 V. The ratio XPH/XPQ grew from 1.058 to
1.098 with the shift and fed H the difference. XPQ and XPH are now pfet_01v8 of the same size, whose diode sits
at 0.68 V at fs_low, 70 C with delvto +40 mV and at 0.98 V at ss_cold, 0 C with delvto -40 mV. The same shift now
moves IBVP by -5.6 % for -44.1 mV of V_SG,P at fs_low, 70 C (vthp_dc at commit cc5729d). The lvt diode's error had partly covered the twin's DIBL deficit, so the sense current now reads 2.1 to
4.8 % below the sink's (vthp_loop, sense_sink_pct).

**The copies, not V_SG,P, followed the supply and the NFET threshold.** Before commit c42f68f, vthp_dc at tt,
0 C read IBVP 0.97 % higher at 1.98 V than at 1.62 V and 0.62 % lower with every NFET at +40 mV, while V_SG,P
moved by 0.03 mV and 0.25 mV. The sense device's own V_SD therefore did not matter, because the loop divides its
error by V_SG,P / n U_T. The operating points, printed from the deck that `signoff sim` wrote, showed three
ratios that moved. XPH over XPQ grew from 1.004 to 1.011 from 1.62 to 1.98 V, because XPH sat at VDDA - V(H)
and XPQ at its own V_SG. IBVP over the sense current grew from 1.013 to 1.018, because the output's lower
devices sat at 76 to 79 mV against 68 mV under the sense diode, about 3 U_T at 0 C, where their current still
follows V_DS. The twin XMT sat one lvt V_GS under the sink's drain, which an NFET shift moved. The sink now has
the twin's cascode, XPQ and XPH are self-cascoded, and the lvt self-cascodes have a larger W/L.

**A W/L ratio of 24 in the lvt self-cascodes left IBVP 0.49 % over the supply range.** With only the sink's
cascode and the PMOS self-cascode in place, vthp_dc at tt, 0 C read 0.49 % from 1.62 to 1.98 V and 0.10 % for
the NFET shift. IBVP also rose from 24.4 to 25.5 nA, because the twin's DIBL deficit was gone, so R_VP was made
75 units to keep the ff_hot, 0 C total with delvto -40 mV under 100 nA.

**Cascodes of W/L 6 at L = 1 um slowed start-up to 320 us at ss_cold, 0 C.** These (w = 6 um) held IBVP within
0.18 % over the supply at tt, 0 C, but 21 of them load d with several times the gate area, and vthp_startup read
settle_us = 319.5 against 300. At w = 2.1 um, L = 0.35 um start-up took 56 us, but the short cascodes' DIBL
moved IBVP by 0.45 % over the supply, and w = 3 um, L = 0.5 um gave 0.28 %. The cascodes are w = 5 um,
L = 0.5 um, W/L 160 times the lower unit.

**A shift loop that wrote $p[delvto] crashed ngspice.** ngspice takes `$p[...]` as an index into the control
variable p and exited with a segmentation fault before the first analysis. The decks write the model name as
`{$p}`, as vthp_dc does.

**A recovery time measured through a `let` with `>` was voided.** ngspice's control language takes `>` as output
redirection, so the error vector was never made and the measure failed. The comparison is written with `gt` and
`le`.

**IBVP swings without end after EN_P rises at tt, 70 C and ff_hot, 0 C.** With the transient step capped well
below the block benches' 1 us, IBVP swings between near zero and microamperes, the start-up's kick and a state
with microamperes in XMP taking turns, under gear and under the trapezoidal rule alike, with every res_xhigh_po
node within the rails. The benches' 1 us cap damps the swing, so vthp_startup and vthp_recovery passed there.
Cause: not yet found beyond those two states taking turns. Fix: none yet. The cell's start-up is open in
`signoff/pending` (vthp_ref_rows), and the transient figures at those two points are withdrawn from datasheet
section 1.1.
