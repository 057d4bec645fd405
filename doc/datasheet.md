# mobilitysense datasheet

mobilitysense is a temperature and NMOS-threshold monitor for SKY130 that draws about a third of a microamp. It is
an IP block for the memory-retention controller of a satellite power-management chip, which raises the SRAM
retention supply and the DRAM refresh rate from its two readings. A subthreshold beta multiplier makes a PTAT
current and a Vgs/R source makes a current set by one NMOS's gate voltage. A cascoded PMOS mirror bank copies
each into a relaxation oscillator, whose 0.52 pF MIM ramp is reset to ground each time a comparator sees it pass
VREF = 0.5 V. The conversion control counts both oscillators over 2^N cycles of a 32.768 kHz clock, and the
decoder turns the two codes into die temperature and threshold shift after a two-point trim.

Every figure below names its source: **X** is a transistor simulation with every analog block drawn and extracted
by Magic and the wires between the blocks estimated from the floorplan, **M** is the model, fed by block
simulations at the same corner, and **E** is an estimate from ngspice's .noise, which has no periodic noise
analysis. The runs are named in section 11. ngspice drops the body temperature coefficient of res_xhigh_po, so a
unit reads the same at every temperature. Every transistor run behind a temperature or threshold-shift figure, in
the trim, model and mismatch benches and `benches/pmos_rows.py`, restores the card's coefficient through the
sheet-resistance parameter and checks one unit against the card, and a simulation without it does not reproduce
those figures: run with the kit as ngspice reads it, trimmed at 10 and 60 C and decoded by section 6, the monitor
misses the supply-shift and threshold-shift rows. The other transistor benches (conversion, start-up, power-up,
loop and comparator trip) and the block benches of `benches/blocks.toml` run the resistor as ngspice reads it.

## 1. Blocks

The monitor is made of the blocks in the table below.

| Block | File | Function |
|---|---|---|
| Bias core (drawn) | `cells/bias_core.spice`, `layout/bias_core.py` | PTAT reference (K = 8, R_P = 5 units of res_xhigh_po) and threshold reference (R_V = 33 units), each with its start-up |
| Mirror bank (drawn) | `cells/mirror_bank.spice`, `layout/mirror_bank.py` | cascoded lvt PMOS copies for both ramps and both comparators, enable on the cascode gates |
| Relaxation oscillator (drawn) | `cells/relax_osc.spice`, `layout/relax_osc.py` | MIM ramp, comparator biased from its own channel, latch and reset, local VREF filter |
| Output buffer (drawn) | `cells/out_buffer.spice`, `layout/out_buffer.py` | first stage tripping at an NMOS V_GS, its pull-up off through the pulse, inverters into the logic |
| PMOS threshold reference (schematic) | `cells/vthp_ref.spice` | I_VP = V_SG,P / R_VP (R_VP = 75 units) on a pfet_01v8 of W/L 4/3, enabled by EN_P, with its own start-up. Not yet in bias_core |
| Analog top | `cells/mobilitysense.spice` | the blocks above with the wire loads between them (`doc/floorplan.md`) |
| Conversion control | `rtl/mobilitysense_ctrl.sv` | warm-up, window, oscillator-domain counters and hold registers, done |
| Decoder and trim | `mobilitysense/decoder.py` | temperature and threshold shift from the two codes |
| Model | `mobilitysense/model.py` | references, channels, codes, trim and noise from block figures |

Each reference has a start-up that senses its running current. A cascoded copy of the reference's current pulls
the kick gate kg to VSSA, and a weak PMOS pull-up lifts kg while that current is missing, so that the kick device
injects current into the loop's diode side until the reference runs again. The table below lists the devices and
the currents measured by the recovery bench on the extracted core at every corner, 0 and 70 C. The kick current
with the references running is at most 3.4 pA, below 0.02 % of either reference.

| Reference | Pull-up | Sense copy | Kick | Pull-up current, running |
|---|---|---|---|---|
| PTAT | two lvt PMOS in series on the threshold reference's gate line vgpv, a copy of its current | XMS (W/L 2/3) under the cascode XMSC on VCN, 1/3 of a unit, 6.3 nA at the lowest current | vcp to VSSA | 0.57 to 1.44 nA |
| Threshold | a PMOS diode under a PMOS gated by the reference's VCN, nA with VCN down | XMS (W/L 1.2/3) under XMSC, 0.3 of XM1, 5.7 nA at 19 nA | vgp to g1, beside the follower | 0.002 to 0.73 nA |

Because the PTAT pull-up copies the threshold reference's current, a collapse of both references restarts the
threshold reference first and the PTAT reference from it. The pull-up current is the start-up's whole supply
current once the reference runs, because the sense copy then sits in triode and carries just that current.

### 1.1 PMOS threshold reference

vthp_ref sets I_VP = V_SG,P / R_VP with a standard-Vt pfet_01v8 (XMP, W = 4 um, L = 3 um) as the sense device
and R_VP from VDDA to its gate g. The sense current runs into an lvt NMOS diode, and one eighth of it is copied
down from node H, which one eighth of the sink's current, mirrored by a standard-Vt PMOS pair, feeds from above.
H drives the sink XMS that carries the resistor's current from g to VSSA, so a rise of V_SG,P pulls H down and
lets g rise. The sink and its twin both sit under lvt cascodes whose gates are on g, so that their drains stay
matched under an NFET shift and both starve once g falls near VSSA, which removes a second state with
microamperes in XMP. The PMOS copy (XPQ, XPH) is self-cascoded, so XPH works at the V_SD of XPQ whatever the
supply does. R_VP is 75 units. A 0.2 pF MIM capacitor from H to g compensates the loop. IBVP is a self-cascoded
lvt NMOS copy of the sense diode, whose cascodes (W/L 160 times the lower unit) hold the lower devices near
5 U_T, so IBVP does not follow its own drain voltage. With EN_P low, H and the kick gate are held at VSSA and the
pull-up is switched off. The start-up's pull-up draws its current from g through R_VP and is gated by the sink's
gate line, so it lifts kg while g sits near VDDA, and the kick feeds H from g. The cell is a schematic only, and
is still to be drawn into bias_core.

The cell does not yet settle after EN_P rises at every corner. At tt, 70 C and at ff_hot, 0 C, once the transient
step is capped well below the 1 us of the block benches, IBVP swings without end between near zero and
microamperes, the start-up's kick and a state with microamperes in XMP taking turns. The swing stays as the step
shrinks, under gear and under the trapezoidal rule, and every res_xhigh_po node of the cell stays within the rails,
so it is the circuit's own and not a false solution of the resistor model. Started from its operating point with
EN_P low, the cell also swings at ss with the highest supply over part of the temperature range. The 1 us step cap
of the block benches damps the swing and hides it, and every transient figure of this section comes from that cap.
At the finer step, the six other points of the first table (ss_cold and fs_low at 0 and 70 C, tt at 0 C, ff_hot at
70 C) settle after EN_P rises. The return ratio and phase margin are small-signal figures at the operating point
and do not show the swing.

Every figure below comes from the schematic, made by `signoff sim benches/blocks.toml BENCH --corner C --schematic
--at temp=T` with the bench named in the table, at tt, ss_cold, ff_hot and fs_low, 0 and 70 C, at commit c42f68f.
The ngspice resistor has no temperature coefficient, so the spread over temperature is that of V_SG,P alone. The
supply figures are read by vthp_dc in one DC sweep from 1.62 to 1.98 V at the corner's temperature, and are the
change of IBVP from the 1.62 V to the 1.98 V point, relative to 1.8 V. The ranges of the vthp_startup and
vthp_recovery rows leave out tt, 70 C and ff_hot, 0 C, and where a range's end lay at one of those two points, it
is withdrawn.

| Figure | Min | Max | Where | Bench |
|---|---|---|---|---|
| IBVP, every corner, 0 to 70 C | 17.7 nA | 28.4 nA | ss_cold, 70 C and ff_hot, 0 C | vthp_dc |
| V_SG,P, every corner, 0 to 70 C | 774 mV | 974 mV | fs_low, 70 C and ss_cold, 0 C | vthp_dc |
| IBVP over 1.62 to 1.98 V | 0.071 % | 0.252 % | fs_low, 70 C and ss_cold, 70 C | vthp_dc |
| V_SG,P over 1.62 to 1.98 V | -0.27 mV | +0.57 mV | fs_low, 70 C and ss_cold, 70 C | vthp_dc |
| IBVP moved by every NFET at +-40 mV | -0.097 % | +0.040 % | ff_hot, 70 C and ff_hot, 0 C, both at -40 mV | vthp_dc |
| IBVP moved by every PFET at delvto = +40 mV | -5.7 % | -4.4 % | fs_low, 70 C and ss_cold, 0 C | vthp_dc |
| V_SG,P moved by every PFET at delvto = -40 mV | +42.7 mV | +43.9 mV | ss_cold, 0 C and fs_low, 70 C | vthp_dc |
| Pull-up current, running | 1.1 pA | 8.1 pA | ss_cold, 0 C and ff_hot, 70 C | vthp_dc |
| Cell current enabled, IBVP included | 57.5 nA | withdrawn | ss_cold, 70 C; the maximum lay at ff_hot, 0 C | vthp_startup |
| Supply current with EN_P low | 63 pA | 117 pA | fs_low, 0 C and ss_cold, 70 C | vthp_startup |
| Time to 5 % of IBVP after EN_P rises | 59 us | 88 us | ff_hot, 70 C and ss_cold, 70 C | vthp_startup |
| Time to 5 % from the start of a 100 us supply ramp, EN_P high | 115 us | 126 us | ff_hot, 70 C and ss_cold, 0 C | vthp_startup |
| Time to 5 % after release from a 100 us collapse | withdrawn | 207 us | ss_cold, 0 C; the minimum lay at ff_hot, 0 C | vthp_recovery |
| IBVP 380 to 400 us after release, against before | 0.014 % | 0.091 % | ff_hot, 70 C and ss_cold, 70 C | vthp_recovery |
| Return ratio at 1 Hz | 89.0 dB | 92.3 dB | ff_hot, 70 C and ss_cold, 0 C | vthp_loop |
| Phase margin | 77.8 deg | 86.4 deg | ff_hot, 0 C and ss_cold, 70 C | vthp_loop |
| Sense current against the sink's | -0.032 % | +0.051 % | fs_low, 0 C and fs_low, 70 C | vthp_loop |

IBVP over the supply at ss_cold, 70 C is 0.252 %, just over the cell's aim of 0.25 %. There V_SG,P itself moves
by 0.57 mV, against 0.23 to 0.27 mV elsewhere.

The PMOS-mode rows were read through the model by `signoff sim benches/blocks.toml pmos_rows --corner C
--schematic --at temp=0 -j 2` at commit 4605609, whose decoder takes R_VP as the cell's 75 units, with vthp_ref
from its schematic. The table below gives every figure of the bench at the three points that it ran, each as its
-40 mV and +40 mV cases.

| Corner, 0 C | pmos_shift_error_mv | pmos_reading_nfet_shift_mv | pmos_temp_error_c | nmos_reading_pfet_shift_mv |
|---|---|---|---|---|
| tt | -0.40 to +0.49 | -1.51 to +1.47 | -0.05 to +0.14 | -0.36 to +0.33 |
| ss_cold | -2.03 to -0.73 | -1.93 to +1.55 | -0.26 to +0.03 | -0.49 to +0.44 |
| fs_low | -2.01 to -0.54 | -2.02 to +1.37 | -0.23 to +0.06 | -0.53 to +0.59 |

A delvto of -40 mV raises |V_TH,P|, because the pfet's threshold voltage is negative. The sense current is
within 0.06 % of the sink's, because the sink and its twin sit at the same drain voltage.

The corners that set the headroom and the highest current were run in transient with every PFET of the cell
shifted, through the benches' parameter dvtp (`--at dvtp=D`, added to each device's own delvto). The table below
gives them, from the same commit and commands. At ff_hot, 0 C the cell current, start-up and recovery are
withdrawn, for the reason above.

| Case | IBVP | V_SG,P | Cell current | EN_P low | Start-up | Recovery | Phase margin |
|---|---|---|---|---|---|---|---|
| ss_cold, 0 C, delvto -40 mV | 22.0 nA | 1017 mV | 71.3 nA | 109 pA | 64 us | 60 us | 85.7 deg |
| fs_low, 70 C, delvto -40 mV | 20.4 nA | 818 mV | 66.0 nA | 72 pA | 78 us | 62 us | 83.1 deg |
| ff_hot, 0 C, delvto -40 mV | 29.7 nA | 1010 mV | withdrawn | 66 pA | withdrawn | withdrawn | 77.3 deg |
| ff_hot, 70 C, delvto -40 mV | 25.2 nA | 859 mV | 81.6 nA | 82 pA | 58 us | 45 us | 80.2 deg |
| ff_hot, 0 C, delvto +40 mV | 27.2 nA | 925 mV | withdrawn | 67 pA | withdrawn | withdrawn | 78.3 deg |
| ff_hot, 70 C, delvto +40 mV | 22.6 nA | 771 mV | 73.1 nA | 83 pA | 59 us | 34 us | 86.6 deg |

Start-up is the time to 5 % of IBVP after EN_P rises (vthp_startup, settle_us), recovery the time to 5 % after
release from the collapse (vthp_recovery, recover_us), and V_SG,P is read by vthp_loop. In the four cases away from
ff_hot, 0 C, IBVP after the collapse is within 0.08 % of its value before it. The highest cell current of the cases
was read with |V_TH,P| raised at ff_hot, 0 C, where IBVP does not settle at a finer step, so the cell's highest
current against its 100 nA is not known. At ff_hot, 70 C, the opposite shift (delvto +40 mV) draws less than delvto
-40 mV.

## 2. Pins

The analog top has the pins in the table below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | analog supply |
| VSSA | supply | 0 V | analog ground |
| VREF | input | 0.5 V, from a source of 10 kOhm or less | comparator reference of both oscillators, filtered inside each |
| EN | input | VSSA or VDDA | high while converting; low clamps both oscillator outputs to VSSA |
| OSC_P | output | VSSA to VDDA, 5 fF load | PTAT oscillator, 49.2 to 123.4 kHz |
| OSC_V | output | VSSA to VDDA, 5 fF load | threshold oscillator, 57.0 to 110.0 kHz |

The oscillator ranges are those of the sign-off's trim runs in `.ci/run` on a clean clone of commit 64aea27
(section 11, X): every corner at 0, 35 and 70 C, each read at 1.62, 1.8 and 1.98 V and with every NMOS shifted by
-40 and +40 mV at 1.8 V, and the trim pair at 10 and 60 C, 1.8 V. f_P is lowest at ss_cold, 0 C, +40 mV and
highest at ff_hot, 70 C, -40 mV, and f_V is lowest at ss_cold, 70 C, -40 mV and highest at ff_hot, 70 C, +40 mV.
The trim bench prints the frequencies of its supply reads (f_p_khz, f_v_khz). Those of the shifted runs and the
trim pair are recovered from the run's printed trim and each run's printed decoded temperature and shift through
the equations of section 6, and at every point the largest N = 10 count recovered this way equals the
code_max_n10 that the bench printed. No shifted run was made at 1.62 or 1.98 V.

The conversion control has the pins in the table below. It is synthesised into sky130_fd_sc_hd cells on the
digital supply.

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 32.768 kHz clock |
| rst_n | input | 1 | reset, asserted asynchronously, released through two flip-flops |
| start | input | 1 | converts while high, sampled in idle and after each done |
| n | input | 4 | window of 2^N clock cycles, 4 to 10; 0 to 3 act as 4, 11 to 15 as 10 |
| mode | input | 2 | threshold channel sampled with start, 0 for NMOS and 1 for PMOS, with 2 (reserved for retention) and 3 acting as 0 |
| osc_p, osc_v | input | 1 | oscillator outputs from the analog top |
| en | output | 1 | to EN of the analog top |
| mode_p | output | 1 | to MODE_P of the analog top, high while a PMOS-mode conversion runs |
| temp_code, vth_code | output | 12 | periods of osc_p and osc_v counted over the window, every second period at N = 10, saturating at 4095 |
| mode_out | output | 2 | channel in which vth_code was measured (0 or 1), loaded with the codes |
| done | output | 1 | one clock cycle high when both codes are valid |

## 3. Operating conditions

The monitor is specified under the conditions in the table below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.62 | 1.8 | 1.98 | V |
| Die temperature | 0 | | 70 | C |
| VREF | | 0.5 | | V |
| Clock | | 32.768 | | kHz |
| N | 4 | | 10 | |
| Process corners signed off | tt, ss with 1.62 V and 0 C, ff with 1.98 V and 70 C, fs with 1.62 V and 70 C | | | |

## 4. Key parameters

The table below gives the key parameters. Where a range is given, it spans every corner, supply and
temperature that the condition names.

| Parameter | Min | Typ | Max | Unit | Condition | Source |
|---|---|---|---|---|---|---|
| Analog supply current, averaged over a conversion |  | 0.354 | 0.6 (limit) | uA | tt, 1.8 V, 27 C, N = 4 | X |
| Analog supply current with EN low | 0.136 |  | 0.189 | uA | every corner, 0 and 70 C | X |
| Temperature error after trim | -0.42 |  | +0.50 | C | every corner and supply, 0, 35, 70 C | X |
| Temperature error after trim, 0 to 70 C in 1 C steps | -0.54 | | +0.51 | C | every corner and supply | M |
| Temperature error after trim, mean and 3 sigma under mismatch | -0.04 |  | +0.21 | C | tt, 30 samples, 0 to 70 C | M |
| Temperature error after trim, mean and 3 sigma under mismatch | -0.64 | | -0.40 | C | ss_cold, 27 of 30 samples, 0 to 70 C | M |
| Temperature error after trim, mean and 3 sigma under mismatch | +0.13 | | +0.54 | C | ff_hot, 29 of 30 samples, 0 to 70 C | M |
| Temperature error after trim, mean and 3 sigma under mismatch | -0.63 | | -0.28 | C | fs_low, 30 samples, 0 to 70 C | M |
| Reading shift from 1.62 to 1.98 V |  |  | 0.67 | C | every corner, 0, 35, 70 C | X |
| Threshold-shift error against the DC reference | -4.69 |  | +2.80 | mV | every corner, +-40 mV, 0, 35, 70 C | X |
| Model against transistors, trimmed temperature | 0.021 |  | 0.037 | C | tt, 0, 35, 70 C | M against X |
| Larger code at N = 10 | 1056 |  | 1928 | count | every corner, supply and shift | X |
| Code against the periods of the same run |  |  | 0.87 | count | every corner, N = 4 | X |
| First done after a 100 us supply ramp |  | 1.175 | 1.5 (limit) | ms | N = 4, start held high | X |
| First codes against their final value |  |  | 1.77 | % | every corner, 0 and 70 C, N = 4 | X |
| Reference start-up to 5 % |  |  | 166.5 | us | every corner, 0 and 70 C | X |
| PTAT loop return ratio at DC |  |  | 0.337 |  | every corner | X |
| Threshold loop phase margin | 70.3 |  |  | deg | every corner | X |
| Temperature resolution per count | 0.128 | | 4.06 | C | tt, 1.8 V, 27 C, N = 10 and 4 | M |
| Temperature noise, rms | 0.066 | | 0.144 | C | tt, 1.8 V, 27 C, N = 10 and 4 | E |
| Conversion control, core area |  | 12262 |  | um2 | sky130_fd_sc_hd, 533 cells | flow |
| Conversion control, worst slack | 0.106 |  |  | ns | hold, fast corner, 5 % derate | flow |
| Analog top, placed |  | 248 x 136 |  | um | four drawn cells | layout |

## 5. Conversion sequence

After reset the control is idle with en low. While start is high it raises en, waits 12 warm-up cycles for the
references and oscillators to settle, and opens a window of 2^N cycles. The window gate enters each oscillator
domain through two flip-flops, and each counter counts rising edges of its oscillator while its gate is high
(every second edge at N = 10, so that the code stays below 4096 at every corner). When the synchronised gate
falls, each count is loaded into an oscillator-domain hold register. Three cycles after the window closes the
codes are copied from the hold registers, and done is high for one cycle. The counters and hold registers are
then cleared and held clear until the next window, so a stopped oscillator reads 0 and done still comes.

The mode input selects the channel that osc_v measures. It is sampled on the clock edge that raises en and,
with start held high, on the edge that raises each done, so a change during a conversion takes effect at the
next one. In a PMOS-mode conversion mode_p rises on the edge that samples the mode and falls on the edge of
its own done, and it stays high without a break through consecutive PMOS-mode conversions. It is held past
the window because each counter still counts for up to two oscillator periods after the gate falls. When a
conversion's channel differs from that of the one before, the full warm-up is run again, so that the newly
selected reference settles before the window opens. mode_out gives the channel of the current vth_code
and is loaded with the codes. Until the retention channel is built, mode 2 runs the NMOS channel, as 3 does.

The timing of a conversion is given in the table below, in cycles of the 32.768 kHz clock.

| Interval | Cycles | At N = 4 | At N = 10 |
|---|---|---|---|
| en to first done | 2^N + 16 | 0.98 ms | 31.7 ms |
| done to next done, start held high, same channel | 2^N + 5 | 0.64 ms | 31.4 ms |
| done to next done, start held high, channel changed | 2^N + 16 | 0.98 ms | 31.7 ms |
| window | 2^N | 0.49 ms | 31.25 ms |

A code is the frequency times 2^N / 32768, divided by 2 at N = 10, to within one count. If start falls during
a conversion, that conversion completes and en falls after its done.

## 6. Trim and decoding

The PTAT oscillator runs at f_P = a (T + b) / r(T), with T in kelvin and r(T) the card's temperature curve of
the res_xhigh_po body relative to 25 C, r(T) = 1 + tc1 (T - 25 C) + 2.7e-6 (T - 25 C)^2 with
tc1 = -1.47e-3 - 5e-7 R_sheet. The decoder takes R_sheet as the card's nominal 2000 ohm/sq whatever the die,
because it does not know the die's sheet value: at ss_cold and ff_hot, whose resistor corners are high and low,
the transistors run with 2300 and 1700 ohm/sq and are still decoded with 2000. The trim reads both codes at 10
and 60 C, 1.8 V, and finds a and b from the two PTAT readings. A reading is decoded as follows:

1. f = code x 32768 / 2^N, times 2 at N = 10.
2. T solves a (T + b) = f_P r(T), by Newton steps from the straight-line guess.
3. The sense device's V_GS = (f_V / f_P) (R_V / R_P) 2.470 U_T, with R_V / R_P = 33 / 5.
4. The threshold shift is (V_GS - L(T)) - 1.59 U_T ln(V_GS / L(T)), where L(T) is the straight line through
   the V_GS values found at the two trim points. The second term takes out the rise of I_V with V_GS.

A code of 0 (stopped oscillator) or 4095 (saturated) is rejected by the decoder.

In PMOS mode the threshold oscillator runs from I_VP = V_SG,P / R_VP, where V_SG,P is the source-gate voltage of
vthp_ref's sense device (a standard-Vt pfet_01v8, W/L = 4/3 um, one finger) and R_VP is 75 units. The temperature
is still read from f_P. PMOS mode has a trim of its own, with both codes read in PMOS mode at 10 and 60 C, 1.8 V.
A PMOS-mode reading is decoded by steps 1 and 2 above, followed by these:

3. V_SG,P = (f_VP / f_P) (R_VP / R_P) 2.470 U_T, with R_VP / R_P = 75 / 5.
4. The PMOS threshold shift is (V_SG,P - L_P(T)) - 2.23 U_T ln(V_SG,P / L_P(T)), where L_P(T) is the straight
   line through the V_SG,P values found at the two PMOS trim points and 2.23 is the PMOS slope factor n_p.

A trim of one mode is refused by the other mode's decoder. A positive PMOS shift is a rise of |V_TH,P|. The kit's
BSIM4 cards add delvto to the signed vth0, which is negative for a PMOS, so the PFET mode of `benches/shift.py`
(`--pfet`) lowers the delvto of every pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt below the deck's top level by
the shift. The NMOS mode raises the delvto of every NMOS.

The reference for the PMOS channel is `benches/refs_p_dc.sp`, one pfet_01v8 of the sense device's size, diode
connected with its source and bulk at 1.8 V and fed 12.5, 25 and 50 nA. Its figures at 25 nA are given in the
table below. They come from schematic DC runs of commit fcc0d40 (`signoff sim benches/blocks.toml refs_p_dc
--corner C --schematic` for each corner C). The shift columns give the change of V_SG,P over 0, 35 and 70 C when
the PFET mode moves the device by +40 and -40 mV, and its delvto by -40 and +40 mV.

| Corner | V_SG,P at 0, 35, 70 C (mV) | dV_SG,P / dT, 0 to 70 C (mV/K) | Shift of V_SG,P at +40 mV (mV) | Shift of V_SG,P at -40 mV (mV) | n_p at the corner's temperature |
|---|---|---|---|---|---|
| tt | 972.6, 900.8, 830.6 | -2.03 | +40.32 to +40.50 | -40.28 to -40.47 | 2.235 (27 C) |
| ss_cold | 983.8, 912.0, 841.9 | -2.03 | +40.34 to +40.52 | -40.30 to -40.48 | 2.281 (0 C) |
| ff_hot | 961.5, 889.5, 819.2 | -2.03 | +40.31 to +40.49 | -40.27 to -40.46 | 2.108 (70 C) |
| fs_low | 933.1, 861.1, 790.8 | -2.03 | +40.28 to +40.47 | -40.25 to -40.44 | 2.109 (70 C) |

n_p is read as dV_SG,P / (U_T d ln I) from 12.5 to 50 nA, and the decoder takes the tt value at 27 C. The
small-signal form I / ((g_m + g_ds) U_T) at 25 nA reads 2.238 there. n_p falls from 2.28 at 0 C to 2.11 at 70 C
at every corner, so the constant 2.23 leaves at most 0.18 mV in the current-feedback term at +-40 mV.

A temperature error dT moves the PMOS reading by about dT (V_SG,P / T + |dV_SG,P / dT|). With the slope above
this is 5.8 mV/K at ss_cold, 0 C and +40 mV (V_SG,P = 1.024 V), so 1.0 C of temperature error costs 5.8 mV of
a PMOS reading. The decoder's own response to a temperature error is checked against this expression in
`tests/test_decoder.py`.

## 7. Model

The model reads like its equations. The references give I_P = (V_R / U_T) U_T / R_P(T) and I_V = V_GS(T) /
R_V(T), with R_P and R_V from the card, coefficient included. Each channel runs at

    f = a I / (C_ramp (VREF + V_os)) / (1 + delta)

with a the mirror bank's ramp copy at the ramp's mean voltage, V_os the comparator's trip offset and delta the
comparator, buffer and reset delay as a share of the ramp time. The codes are formed as the logic forms them,
and the decoder and trim above are applied to them. V_R / U_T, V_GS, a, C_ramp, V_os and delta come from block
simulations at the same corner, temperature and supply (references through ammeters, the bank's copies, a DC
search for each comparator's trip and a short transient around one trip), and are taken on straight lines
between the simulated temperatures.

The model bench (`benches/model_bench.py`) runs the block simulations at 10 and 60 C and at its own
temperature, the transistor trim pair and one transistor read, side by side, and compares the two trimmed
temperatures. Its transistor runs take a 25 ns step and a relative tolerance of 1e-4, finer than the trim rows'
50 ns and 1e-3, because the agreement allows only 0.5 C (`doc/ci_budget.md`). The model's own records (`make model-records`) run the blocks from 0 to 70 C in 10 C steps at
each corner and supply, and read the model in 1 C steps. The model has no start-up figure.

In PMOS mode the reference gives I_VP = V_SG,P(T) / R_VP(T), with R_VP the card's 75 units, coefficient
included, and the threshold oscillator runs from I_VP. V_SG,P is rebuilt from vthp_ref's output current at each
simulated temperature and taken on straight lines between them, as V_GS is. The threshold oscillator keeps the
mirror ratio, trip offset and delay share of its NMOS-mode block runs, because the same bank copies and
comparator run from IBVP at about the current of IBV. The PMOS-mode codes go through the PMOS trim at 10 and
60 C, and a monitor built from shifted block figures is read through the trim of an unshifted one. The model
bench and the model records do not run vthp_ref yet, so the model gives no PMOS-mode figure.

The model's supply shift reads 0.1 to 0.2 C above the transistors' at tt, and the excess lies in the
comparator's figures. At tt, 0 C the model's f_P rises by 0.460 % from 1.62 to 1.98 V and the trim bench's by
0.333 %. The reference current is not the cause, because an operating point of the whole monitor gives the same
change of IBP as the block runs (20.584 to 20.609 nA, +0.120 %). Nor is the bank's ramp copy, which moves by
+0.068 % in the block runs and the ramp slope by +0.080 % in the oscillator bench. The rest of the model's
change, +0.271 %, comes from the trip offset (+0.057 %) and the delay share (+0.214 %), which the model bench takes
from a short transient around one trip, while in the whole monitor the same two give about +0.13 %. The model is
left as it is, so its supply shift is the larger one. These figures come from the schematic oscillator of commit
b487130, before the comparator's repair, and the model records from commit 64ba676 (`signoff sim
signoff/mobilitysense.toml trim --corner tt`, `signoff sim benches/blocks.toml osc --corner tt --at temp=0 --at
vdd=1.62,1.98`, and an operating point of the trim bench's 1.62 V deck with ammeters on both reference lines).
They were not repeated after the repair.

## 8. Noise estimate

This is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise run takes .noise at a fixed operating point. The ramp current's density is read at each ramp, held at
half the trip level through a 10 kOhm resistor that makes no noise, and the comparator's noise is the output
noise of its first stage, integrated from 1 Hz to 100 MHz, over its gain at 1 Hz, with the ramp held at the
trip. The body of res_xhigh_po makes no noise in .noise (a unit gives 2 % of its 4kTR), so the noise run uses
plain resistors of the card's value in its place. The code noise is the current noise weighted by the window's
response |sin(pi f W) / (pi f)|^2, integrated from 1 Hz, plus the trip noise of each counted period.

The table below gives the estimate at tt, 1.8 V, 27 C.

| N | Resolution (C per count) | Code noise, PTAT (count rms) | Temperature noise (C rms) |
|---|---|---|---|
| 4 | 4.06 | 0.035 | 0.144 |
| 5 | 2.04 | 0.062 | 0.126 |
| 6 | 1.02 | 0.109 | 0.112 |
| 7 | 0.511 | 0.194 | 0.099 |
| 8 | 0.256 | 0.344 | 0.088 |
| 9 | 0.128 | 0.603 | 0.077 |
| 10 | 0.128 | 0.518 | 0.066 |

The ramp currents carry about 5 pA/rtHz at 1 Hz, falling to about 70 fA/rtHz at 1 MHz, and each comparator
about 0.48 mV rms at its input, which gives a period jitter of about 0.26 % rms. One count is larger than the
temperature noise at every N, so the reading is limited by quantisation, and the noise falls only slowly with N
because the references' flicker noise dominates over long windows.

## 9. Layout

Each analog block is drawn by its own klayout.db script on the rows, met2 channels and met3 columns of
`layout/rows.py`, and each is DRC clean in the kit's KLayout deck and Magic's full rules and matches its
schematic in netgen (section 11). The table below gives their sizes and the matching in each.

| Cell | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| bias_core | 146.45 x 85.89 | 12578 | beta multiplier in a common-centroid array, sense pair and PMOS mirrors and cascodes in ABBA order, R_P's 5 and R_V's 33 units interdigitated in one row of 40 strips |
| mirror_bank | 138.68 x 45.40 | 6295 | each channel's input, ramp and comparator units in one row as dummy, R, I, K, I, R, dummy, its cascodes above in the same order, enable and cascode bias in rows of their own |
| relax_osc | 42.12 x 69.09 | 2910 | input pair and load pair each common centroid with dummies, the ramp capacitor beside the comparator with the reset device at its top plate |
| out_buffer | 14.28 x 14.05 | 201 | none |

The analog top places them in about 248 x 136 um, with the references above the mirror bank and the two
oscillators, each with its buffer, to its right (`doc/floorplan.md`). The wires between the blocks are estimated
from that placement at 0.1 fF/um, and those inside each block come from its extraction.

![bias core layout](bias_core_layout.png)

![mirror bank layout](mirror_bank_layout.png)

![relaxation oscillator layout](relax_osc_layout.png)

![output buffer layout](out_buffer_layout.png)

The conversion control goes through Yosys and the kit's stock OpenROAD flow on sky130hd by one script
(`benches/flow_bench.py`, `flow/`), with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty,
a 5 % derate on cells and nets and a hold margin. It routes with no violation.

## 10. Curves

The curves below are drawn by `doc/plots.py` from a sign-off run and the model records.

The trimmed temperature error is shown below, the model as lines and the transistors (1.8 V) as points.

![temperature error](curve_temperature_error.png)

The reading at 1.98 V less the reading at 1.62 V is shown below. The model's shift is about 0.1 to 0.2 C larger than the
transistors', for the reason given in section 7.

![supply shift](curve_supply_shift.png)

The threshold-shift error, the shift read by the monitor less the DC reference's own shift, is shown below
for both shifts.

![threshold readout](curve_threshold.png)

The start-up of both references from a 100 us supply ramp at tt, 0 C, and the first codes of a conversion at
tt, N = 4, are shown below.

![start-up and first codes](curve_startup.png)

## 11. Runs and open items

The figures above come from the runs in the table below.

| Source | Run |
|---|---|
| X, the model's agreement (tt), the mismatch spread at tt, the start-up table, the logic and the flow | `.ci/run` on a clean clone of commit 1b4cb17, 2026-12-23 (README, section 4) |
| M, the errors in 1 C steps, the resolution, and E, the noise | `make model-records` on the tree of commit 64ba676, whose oscillators, bank and start-ups are those before the changes below |
| M, the mismatch spread at every corner | `make mismatch-corners` on commit 58b31ad, whose mismatch bench is that of be10afb (`doc/records/mismatch_corners.csv`) |
| Curves | `doc/plots.py` on the sign-off run of commit 1b4cb17 for the transistor points and the model records above for the lines |
| X, the oscillator ranges of section 2 | `.ci/run` on a clean clone of commit 64aea27, 2026-12-24, whose rows printed the same figures as those of 1b4cb17; the run of 15da131 (README, section 4) gave the same ranges |

Since the model records were made, both references gained a start-up that senses their running current, the
comparator's load and second stage became identical lvt units, and the mirror bank's output cascode gates are
passed by PMOS switches. The model records were not rerun on these cells. The crossings of `doc/crossings.md`
and the mismatch spread at every corner were, and at ss_cold three samples and at ff_hot one failed in the
bench, each listed there with its cause. What is not yet measured or not met is listed in `signoff/pending`.
The analog supply current meets its limit but misses the 0.3 uA stretch goal, and the sign-off's CPU time misses
its 9000 s budget (`doc/ci_budget.md`). Every analog block is simulated from its extraction
(capacitance only), but the mismatch spread at ss_cold, ff_hot and fs_low and the model records come from runs
on the schematic blocks, before they were drawn. No parasitic extraction of the routed logic reaches the analog
benches. The routed logic has had
the router's own check and the flow's antenna check, but no DRC or LVS of its own and no gate-level simulation.

The PMOS threshold mode is not yet usable on silicon. The conversion control, the decoder and the model handle
it, and vthp_ref is designed on the schematic (section 1.1), but it does not yet settle after EN_P rises at every
corner. vthp_ref is not drawn into bias_core, the mirror bank has no selection of IBV or IBVP, and the analog top
has no MODE_P pin, so every conversion runs in NMOS mode whatever MODE says. mode_out still reports the mode
sampled, so MODE must be held at 0 until the mode is complete. The PMOS-mode rows are read outside CI by
`benches/pmos_rows.py`, through the model from schematic block runs, and are listed with their figures in
`signoff/pending`.
