# mobilitysense crossings and mismatch check

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ff_hot (1.98 V, 70 C) and fs_low (1.62 V, 70 C).
This record holds the shortest bench of each block run once, outside CI, at the crossings that the
specification's ranges allow, and the mismatch bench at every sign-off corner. The crossing corners are defined
in `benches/blocks.toml` and run by `make crossings`, with gear integration in every transient as in the
sign-off. Every figure below is from transistors: bias_core from its extraction, except in refs_dc, which probes
devices inside it and runs on the schematic, and the other blocks from their schematics. Sections 2 to 4 were
made by `make crossings` on commit 756166f, with the sensing start-ups, the comparator built from identical lvt
units and the mirror bank's PMOS passes.

## 1. Crossing corners

The crossing corners are listed in the table below. fs_lv at 70 C is the same point as the locked fs_low corner.

| Corner | Process | Supply | Temperatures | Resistors and capacitors |
|---|---|---|---|---|
| ss_hv | ss | 1.98 V | 0 C | typical |
| ff_lv | ff | 1.62 V | 70 C | typical |
| sf_lv | sf | 1.62 V | 0 and 70 C | typical |
| fs_lv | fs | 1.62 V | 0 and 70 C | typical |
| ff_rc_high | ff | 1.98 V | 70 C | high |
| ss_rc_low | ss | 1.62 V | 0 C | low |

## 2. Supply events

Both references start from a 10 ms supply ramp and come back after a dip of the supply to 0.5 V for 200 us
(`benches/startup_slow.sp` and `benches/startup_dip.sp`, bias_core extracted and the mirror bank). The start
time is the last entry into 5 % of the final current, from the start of the ramp or from the end of the dip. The
table below gives the figures.

| Corner | Temperature | Final PTAT / threshold current | 10 ms ramp, start (PTAT / threshold) | Dip, recovery (PTAT / threshold) |
|---|---|---|---|---|
| tt | 0 C | 21.9 / 27.3 nA | 5999 / 6370 us | 5.6 / 18.0 us |
| tt | 70 C | 27.3 / 22.6 nA | 4573 / 5397 us | 3.7 / 9.0 us |
| ss_cold | 0 C | 19.0 / 24.3 nA | 7737 / 7225 us | 18.6 / 25.1 us |
| ss_cold | 70 C | 23.7 / 20.3 nA | 6147 / 6136 us | 6.0 / 12.3 us |
| ff_hot | 0 C | 26.0 / 31.4 nA | 4597 / 5688 us | 4.1 / 12.9 us |
| ff_hot | 70 C | 32.3 / 26.0 nA | 3320 / 4813 us | 3.4 / 6.1 us |

On the 10 ms ramp both references settle once the supply has passed about 1.1 to 1.4 V, well before the ramp
ends, and every final current lies within 12 to 50 nA. Both come back within 26 us of the end of the dip.

## 3. Block benches

The oscillator channel benches ran at every crossing corner. osc and osc_shift drive both channels from 25 nA
inputs, osc_shift with every NMOS at +40 mV (59 devices, listed from the netlist), and osc_relax runs one
oscillator alone. Each of the three checks every period of its window against its neighbours (within 2 %), and
every window passed. The main figures are listed below.

| Corner | Temperature | f_P (osc) | Delay share (osc) | f_P at +40 mV (osc_shift) | Delay share at +40 mV | Kick at the other VREF (osc_kick) | Bank ramp copy (osc_bank) |
|---|---|---|---|---|---|---|---|
| ss_hv | 0 C | 89.60 kHz | 6.80 % | 89.45 kHz | 6.97 % | 97 uV | 25.04 nA |
| ff_lv | 70 C | 90.19 kHz | 6.12 % | 90.03 kHz | 6.19 % | 44 uV | 25.09 nA |
| sf_lv | 0 C | 89.89 kHz | 6.43 % | 89.85 kHz | 6.49 % | 76 uV | 25.03 nA |
| sf_lv | 70 C | 89.80 kHz | 6.53 % | 89.72 kHz | 6.63 % | 60 uV | 25.04 nA |
| fs_lv | 0 C | 89.45 kHz | 6.64 % | 89.20 kHz | 6.77 % | 34 uV | 25.06 nA |
| fs_lv | 70 C | 89.35 kHz | 6.56 % | 89.13 kHz | 6.62 % | 23 uV | 25.12 nA |
| ff_rc_high | 70 C | 80.50 kHz | 5.54 % | 80.38 kHz | 5.60 % | 62 uV | 25.12 nA |
| ss_rc_low | 0 C | 100.7 kHz | 7.93 % | 100.5 kHz | 8.11 % | 64 uV | 25.03 nA |

Every channel oscillates at every crossing, the kick stays under the 0.1 mV of the plan, and the bank's copies
hold their current. The comparator built from identical lvt units trips alike at every crossing: the delay share
lies within 6.1 to 7.0 % with typical resistors and capacitors, and the +40 mV shift moves it by at most 0.17 %. At fs_lv, 70 C
the earlier comparator had tripped the ramp at 0.434 V with every NMOS at +40 mV, a delay share of -10.5 %, and
now gives 6.62 %. With the resistors and capacitors at their corners, the frequencies move with the ramp
capacitor, as they should. The refs_dc bench also ran at every crossing corner and its run completed at each.

## 4. Trim bench at the crossings

The trim bench trims at 10 and 60 C, 1.8 V, and reads at the point's temperature at 1.62, 1.8 and 1.98 V and
with every NMOS at -40 and +40 mV, with the numerics of the sign-off's trim rows (50 ns, reltol 1e-3). The table
below gives its figures against the specification's limits (temperature error within 2.5 C, supply shift at most
1.5 C, threshold-shift error within 10 mV, N = 10 code at most 4095).

| Corner | Temperature | Temperature error | Supply shift | Threshold-shift error | Largest N = 10 count | Result |
|---|---|---|---|---|---|---|
| ss_hv | 0 C | -0.24 to 0.23 C | 0.46 C | -1.52 to 1.84 mV | 1586 | met |
| ff_lv | 70 C | -0.30 to 0.43 C | 0.72 C | -1.28 to 0.59 mV | 1706 | met |
| sf_lv | 0 C | 0.14 to 0.29 C | 0.15 C | -2.38 to -0.49 mV | 1449 | met |
| sf_lv | 70 C | -0.02 to 0.43 C | 0.45 C | -0.66 to 0.69 mV | 1701 | met |
| fs_lv | 0 C | -0.00 to 0.22 C | 0.22 C | -1.28 to 1.50 mV | 1632 | met |
| fs_lv | 70 C | -0.04 to 0.14 C | 0.18 C | -1.75 to 1.33 mV | 1695 | met |
| ff_rc_high | 70 C | 0.06 to 0.31 C | 0.25 C | -0.36 to 0.99 mV | 1331 | met |
| ss_rc_low | 0 C | -0.47 to 0.11 C | 0.58 C | -2.55 to 0.98 mV | 2132 | met |

Every crossing meets every row. At fs_lv the supply shift fell from 1.73 C and the threshold-shift error from
52 mV, with the earlier comparator, to 0.18 C and 1.75 mV.

## 5. Mismatch

The locked row temp_error_mismatch is judged on the model: the mismatch bench (`benches/mismatch.py`)
simulates, for each fixed-seed sample, the block figures of both channels at 0 to 70 C in steps of 10 C, applies
the product's two-point trim to the model's frequency, and takes the sample's signed worst error. It solves an
operating point again, with its clamps moved by a few uV, only when the rejected solution has a res_xhigh_po
node more than 50 mV outside the rails, and prints every rejected solution with its rail figure and supply
current. Any other rejected solution fails the sample. `make mismatch-corners` ran 30 samples at each sign-off
corner on commit 58b31ad, whose mismatch bench is that of the later commits, and
`doc/records/mismatch_corners.csv` holds the result. The table below gives the mean less and plus 3 sigma of
the samples that ran.

| Corner | Samples that ran | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|
| tt | 30 of 30 | +0.022 C | +0.165 C |
| ss_cold | 27 of 30 | -0.639 C | -0.399 C |
| ff_hot | 29 of 30 | +0.128 C | +0.540 C |
| fs_low | 30 of 30 | -0.632 C | -0.279 C |

Every figure lies well inside the 3 C of the row. The samples that failed are listed below, each with its cause.
None of them reaches the sign-off, whose mismatch row runs at tt, where every sample ran.

| Corner | Sample | Run | Cause |
|---|---|---|---|
| ss_cold | 3 | 60 C, 1.8 V | res_xhigh_po's false solution, a node 66 kV outside the rails, stayed at every one of the three clamp offsets |
| ss_cold | 6 | 0 C, 1.62 V | IBP at 11.5 nA, under the bench's 12 nA floor, at every operating point with no node outside the rails, so the sample's own PTAT current is taken as real and the bench, which reads only 12 to 50 nA, fails it |
| ss_cold | 16 | 0 C, 1.62 V | ngspice reported an arithmetic error ("0, -inf out of range for -") in a res_xhigh_po expression, and the bench fails every ngspice error but the overflow of "^" |
| ff_hot | 25 | 70 C, 1.98 V | one step of the trip search drew 2.02 uA from the supply, over the bench's 2 uA guard against false solutions, with both reference currents and pins in range, so the supply current of the comparator's output stage near its trip met the guard |

The trim bench under mismatch (`make mismatch-trim`, 5 samples at tt, 0 and 70 C) was last run on commit
27a62a4, before the sensing start-ups and the comparator repair, and was not run again. On that commit the
samples spread by about 0.1 C at 1.8 V, and one sample read the threshold shift 9.8 mV off at 0 C, close to the
10 mV limit. The threshold channel has no mismatch row.
