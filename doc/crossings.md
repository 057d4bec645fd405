# mobilitysense crossings and mismatch check

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C). This record holds
the shortest bench of each block run once, outside CI, at the crossings that the specification's ranges allow,
and the trim bench under mismatch beside the mismatch bench. The crossing corners are defined in
`benches/blocks.toml` and run by `make crossings`. Every figure below is from transistors: bias_core from its
extraction, except in refs_dc, which probes devices inside it and runs on the schematic, and the other blocks
from their schematics.

## 1. Crossing corners

The crossing corners are listed in the table below.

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
(`benches/startup_slow.sp` and `benches/startup_dip.sp`, bias_core and the mirror bank, schematic core). The
start time is the last entry into 5 % of the final current, from the start of the ramp or from the end of the
dip. The table below gives the figures, made by `make crossings` on the cells of commit 8c63912.

| Corner | Temperature | Final PTAT / threshold current | 10 ms ramp, start (PTAT / threshold) | Dip, recovery (PTAT / threshold) |
|---|---|---|---|---|
| tt | 0 C | 21.7 / 27.0 nA | 6187 / 6365 us | 2.9 / 19.1 us |
| tt | 70 C | 27.1 / 22.3 nA | 4776 / 5383 us | 2.0 / 9.7 us |
| ss_cold | 0 C | 18.8 / 24.0 nA | 7916 / 7213 us | 11.6 / 26.5 us |
| ss_cold | 70 C | 23.4 / 19.9 nA | 6343 / 6113 us | 4.0 / 13.9 us |
| ff_hot | 0 C | 25.7 / 31.1 nA | 4793 / 5689 us | 2.0 / 13.4 us |
| ff_hot | 70 C | 32.0 / 25.7 nA | 3524 / 4807 us | 1.4 / 5.9 us |

On the 10 ms ramp both references settle once the supply has passed about 1.1 to 1.4 V, well before the ramp
ends, and every final current lies within 12 to 50 nA.

## 3. Block benches

The oscillator channel benches ran at every crossing corner on the cells of commit 8c63912. Four runs first
failed in the benches themselves and were run again on commit ad01874, whose only change to them is the
measure of the trip: at fs_lv, 70 C the comparator trips the ramp below VREF (peak 0.492 V), so the measure at
0.5 V found nothing, and at ff_rc_high, 70 C osc_relax ended before its seventh period. The main figures are
listed below (osc: both channels with 25 nA inputs; osc_shift: every NMOS at +40 mV).

| Corner | Temperature | f_P (osc) | Delay share (osc) | f_P at +40 mV (osc_shift) | Delay share at +40 mV | Kick at the other VREF (osc_kick) | Bank ramp copy (osc_bank) |
|---|---|---|---|---|---|---|---|
| ss_hv | 0 C | 90.20 kHz | 5.99 % | 90.06 kHz | 6.08 % | 76 uV | 25.04 nA |
| ff_lv | 70 C | 91.11 kHz | 4.39 % | 91.34 kHz | 4.03 % | 29 uV | 25.10 nA |
| sf_lv | 0 C | 90.78 kHz | 5.39 % | 90.72 kHz | 5.45 % | 71 uV | 25.03 nA |
| sf_lv | 70 C | 90.62 kHz | 5.50 % | 90.51 kHz | 5.59 % | 50 uV | 25.03 nA |
| fs_lv | 0 C | 91.27 kHz | 5.21 % | 92.45 kHz | 4.38 % | 25 uV | 25.15 nA |
| fs_lv | 70 C | 94.97 kHz | 1.20 % | 107.8 kHz | -10.5 % | 18 uV | 25.24 nA |
| ff_rc_high | 70 C | 81.48 kHz | 3.83 % | 81.90 kHz | 3.73 % | 43 uV | 25.14 nA |
| ss_rc_low | 0 C | 101.4 kHz | 7.10 % | 101.1 kHz | 7.25 % | 50 uV | 25.03 nA |

Every channel oscillates at every crossing, the kick stays under the 0.1 mV of the plan, and the bank's copies
hold their current. The comparator misses at fs_lv, 70 C: the ramp trips at 0.492 V, and at 0.434 V with every NMOS at
+40 mV, so the delay share falls to -10.5 % and the frequency rises 13 %. The likely cause, read from the
schematic and not yet confirmed by a run of its own, is that the second stage trips at the V_GS of an lvt
NMOS while the balanced first stage rests at the V_GS of a standard NMOS load, a difference that fast NMOS
and slow PMOS turn into an offset. The offset moves with temperature, so the trim does
not take it out. The trim bench at fs_lv below measures what it costs. A fix would make the second stage trip at the
first stage's own balance, for example with an lvt load mirror or a standard-threshold XN2. It is not made
yet, and the case stays in `signoff/pending`.

## 4. Trim bench at the crossings

The trim bench trims at 10 and 60 C, 1.8 V, and reads at the point's temperature at 1.62, 1.8 and 1.98 V and
with every NMOS at -40 and +40 mV. It ran at every crossing corner on commit 27a62a4, with bias_core from its
extraction. The table below gives its figures against the specification's limits (temperature error within
2.5 C, supply shift at most 1.5 C, threshold-shift error within 10 mV, N = 10 code at most 4095).

| Corner | Temperature | Temperature error | Supply shift | Threshold-shift error | Largest N = 10 count | Result |
|---|---|---|---|---|---|---|
| ss_hv | 0 C | -0.48 to 0.29 C | 0.78 C | -2.08 to 1.38 mV | 1594 | met |
| ff_lv | 70 C | -0.03 to 0.29 C | 0.31 C | 0.36 to 0.70 mV | 1723 | met |
| sf_lv | 0 C | -0.22 to 0.28 C | 0.49 C | -0.84 to 0.84 mV | 1460 | met |
| sf_lv | 70 C | -0.29 to 0.31 C | 0.60 C | -1.35 to 0.31 mV | 1711 | met |
| fs_lv | 0 C | 0.13 to 1.50 C | 1.38 C | -3.20 to 13.54 mV | 1731 | threshold shift missed |
| fs_lv | 70 C | 0.68 to 2.40 C | 1.73 C | -6.27 to 52.14 mV | 2025 | supply shift and threshold shift missed |
| ff_rc_high | 70 C | 0.03 to 0.55 C | 0.52 C | 0.29 to 1.23 mV | 1347 | met |
| ss_rc_low | 0 C | -0.41 to 0.33 C | 0.74 C | -3.19 to 1.24 mV | 2138 | met |

Every crossing but fs_lv meets every row. At fs_lv the comparator's offset of section 3 moves with supply,
temperature and the threshold shift, so the trim can't take it out. The +40 mV case at 70 C reads 52 mV off,
and the supply shift is 1.73 C. These are listed in `signoff/pending` under crossings until the comparator is
mended. The refs_dc bench also ran at every crossing corner (schematic core) and its run completed at each.

## 5. Mismatch

The locked row temp_error_mismatch is judged on the model: the mismatch bench (`benches/mismatch.py`)
simulates, for each of 30 fixed-seed samples at tt, the block figures of both channels at 0 to 70 C in steps of
10 C, applies the product's two-point trim to the model's frequency, and takes the sample's signed worst
error. In the run of `signoff run
signoff/mobilitysense.toml` on commit 27a62a4, the 30 samples gave worst errors of +0.077 to +0.181 C (mean
+0.129 C, sigma 0.017 C), so the row reads +0.181 C at 3 sigma against 3 C. Mismatch enters mostly as gain and
offset, which the trim takes out, and the bowl that remains is that of the nominal design (about +0.09 C at
0 C, -0.10 C at 30 to 40 C and +0.11 C at 70 C). The figure comes from the model with block figures simulated
on transistors, bias_core extracted.

The trim bench under mismatch (`make mismatch-trim`, 5 samples at tt, 0 and 70 C, commit 27a62a4) checks the
equation on transistors. The table below gives each sample's trimmed error at 1.8 V beside the nominal design.

| Sample | Error at 0 C, 1.8 V | Error at 70 C, 1.8 V | Supply shift at 0 / 70 C | Threshold-shift error at 0 / 70 C |
|---|---|---|---|---|
| nominal | -0.055 C | 0.027 C | 0.56 / 0.55 C | -1.67 to 0.64 / -0.63 to 1.02 mV |
| 1 | -0.002 C | 0.136 C | 0.88 / 0.78 C | -3.47 to 2.82 / -1.70 to 1.18 mV |
| 2 | 0.079 C | 0.162 C | 0.83 / 0.65 C | -1.25 to 0.80 / -0.70 to 0.92 mV |
| 3 | 0.084 C | 0.139 C | 0.62 / 0.54 C | -2.27 to 0.39 / -0.39 to -0.20 mV |
| 4 | -0.102 C | 0.087 C | 0.64 / 0.64 C | -9.80 to 7.99 / -7.86 to 7.14 mV |
| 5 | -0.001 C | 0.043 C | 0.66 / 0.52 C | -4.31 to 3.77 / -3.05 to 2.91 mV |

On transistors the samples spread by about 0.1 C at 1.8 V, the same size as the model's spread of the worst
error, and every sample meets the temperature rows. Sample 4 reads the threshold shift 9.8 mV off at 0 C, close
to the 10 mV limit. The threshold channel has no mismatch row, and this sample is the one that shows how much
of the limit mismatch takes.
