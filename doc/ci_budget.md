# mobilitysense CI budget

CI (`.ci/run`, which calls `make test`) runs the unit tests and then `signoff run` on signoff/bias_core.toml and
signoff/mobilitysense.toml. It must end within 30 minutes on 8 cores with the four locked corners tt, ss_cold,
ff_hot and fs_low. signoff runs independent simulations side by side, and every ngspice run holds one core, so
the budget is kept in CPU time and divided by 8. The last CI with three corners took 1587 s.

## 1. CPU time per run

Each bench was run once at tt, 0 C, on the cells of commit b487130 (bias_core extracted, the other blocks on
their schematics), one or two simulations at a time:

    signoff sim signoff/mobilitysense.toml conversion --corner tt --at temp=0
    signoff sim signoff/mobilitysense.toml conversion --corner ff_hot --at temp=70
    signoff sim signoff/mobilitysense.toml mismatch --corner tt --samples 2 -j 1
    signoff sim signoff/mobilitysense.toml powerup startup loop --corner tt --at temp=0 -j 1
    signoff sim signoff/mobilitysense.toml logic flow -j 1
    signoff sim signoff/bias_core.toml core_startup --corner tt --at temp=0
    signoff run signoff/bias_core.toml --only drc,lvs,pex -j 1

The trim bench's times before the cut are those of
`signoff sim signoff/mobilitysense.toml trim --corner tt` on commit b487130 (1758 s of user time for three
temperatures), and after the cut those of
`signoff sim signoff/mobilitysense.toml trim --corner tt --at temp=0,70 -j 2` on commit 3c4a696 (1048 s for two).
The model bench was not run whole, because it starts eight ngspice runs at once. Its time is the sum of its
parts: three trim-bench runs of 500 us (about 100 s each, from the trim bench's logs) and its block, noise and
unit-resistor runs, which were run one at a time (8.7 s, 5.0 s and 0.2 s).

The runs that a whole CI makes are counted from the rows. Each row with `at = {temp = [0, 70]}` runs at both
temperatures at each corner, the rows held to tt alone add the corner's own 27 C, and a [[fault]] reruns its
row. The table below gives the budget with four corners.

| Bench | Runs | CPU per run | Total, before | Total, after the trim cut |
|---|---|---|---|---|
| trim | 12 points (4 corners, 0, 35 and 70 C), 7 ngspice runs each | 586 s before, 524 s after | 7030 s | 6290 s |
| conversion | 9 (4 corners at 0 and 70 C, tt at 27 C) | 228 s (tt, 0 C) to 259 s (ff_hot, 70 C) | 2250 s | 2250 s |
| model | 3 (tt at 0, 35 and 70 C), 8 ngspice runs each | about 330 s | 1000 s | 1000 s |
| model, fault vref_from_core | 3 | about 330 s | 1000 s | 1000 s |
| mismatch | 30 samples at tt, 8 ngspice runs each | 45 s | 1350 s | 1350 s |
| powerup | 8 | 52 s | 420 s | 420 s |
| startup | 8 | 5 s | 40 s | 40 s |
| loop | 8 | 2 s | 20 s | 20 s |
| logic and flow | 1 | 140 s | 140 s | 140 s |
| bias_core: DRC, LVS, extraction, core_startup at 8 points, its two faults | 1 | about 90 s | 90 s | 90 s |
| unit tests | 1 | 4 s | 4 s | 4 s |
| Total | | | 13340 s | 12600 s |

Over 8 cores the total is 1670 s before the cut and 1580 s after it, if the cores were kept busy. The three
corners of the last CI give 10950 s by the same count, or 1370 s over 8 cores, against the 1587 s measured, so
signoff kept the cores about 86% busy. At that share the four corners take about 1940 s (32 minutes) before the
cut and 1830 s (30.5 minutes) after it. The longest single run is one trim point, about 9 minutes on one core,
so the end of CI is set by the total and not by one run.

## 2. Where the trim bench's time goes

Nearly all of a trim run is its transient. In a run at tt, 0 C and 1.8 V the two operating points took 0.09 s and
0.19 s and the transient 172 s (`rusage` in the deck). A transient's time follows its simulated length, about
0.19 s per simulated microsecond at a 25 ns step, so a run's time is set by its stop time. Merging the runs of
one temperature into one ngspice session would save the operating points and the loading alone, under 1% of
the run, and was not done.

Each run now stops at 0.9 of the frequency taken from the nearest run already measured, in place of 0.8 of the
10 C trim's frequency scaled to the point. The table below gives the simulated length of each run at tt.

| Run | Before, 0 C | After, 0 C | Before, 70 C | After, 70 C |
|---|---|---|---|---|
| trim_10c | 500 us | 500 us | 500 us | 500 us |
| trim_60c | 411 us | 372 us | 411 us | 372 us |
| read_1.62v, read_1.8v, read_1.98v | 424 us each | 392 to 394 us | 411 us each | 327 to 328 us |
| shift_-40mv | 424 us | 391 us | 411 us | 393 us |
| shift_+40mv | 424 us | 391 us | 411 us | 327 us |
| Sum of run times | 586 s | 544 s | 593 s | 505 s |

## 3. Figures before and after the cut

The figures at tt are given in the table below, before (commit b487130) and after (commit 3c4a696).

| Figure | 0 C before | 0 C after | 70 C before | 70 C after |
|---|---|---|---|---|
| temp_error_c at 1.62 V | -0.3610 | -0.3723 | -0.2447 | -0.2026 |
| temp_error_c at 1.8 V | -0.0549 | -0.0596 | 0.0273 | 0.0892 |
| temp_error_c at 1.98 V | 0.2006 | 0.2134 | 0.3020 | 0.3305 |
| supply_shift_c | 0.5616 | 0.5858 | 0.5467 | 0.5331 |
| vth_error_mv at -40 mV | 0.6445 | 0.7025 | 1.0238 | 0.9976 |
| vth_error_mv at +40 mV | -1.6719 | -1.6352 | -0.6347 | -0.6416 |
| code_max_n10 | 1552 | 1552 | 1706 | 1706 |

The threshold errors agree within 0.06 mV and the codes exactly. The temperature errors move by up to 0.06 C
and the supply shift by up to 0.024 C, because the frequency is taken over the last 20 periods before the
stop, and a shorter run takes them earlier. A 900 us run at tt, 0 C, 1.8 V shows the size of that effect: over
the 20-period windows that start at successive edges, f_P scatters by 150 ppm rms (592 ppm from lowest to
highest) and f_V by 200 ppm rms, where 0.1 C is about 610 ppm of f_P. The first window, from the first edge at
19 us, lies within that scatter, so the oscillators have settled by their first edge. The scatter is that of
the transient's time steps at reltol = 1e-4, and the figures before and after are two draws from it.

## 4. Further cuts

The cuts below were looked at and not made. Each saving is CPU time for a whole CI with four corners.

| Cut | Saving | Evidence and cost |
|---|---|---|
| Trim settling time 60 to 30 us | about 470 s | the first window from 19 us agrees with the later ones at tt, 0 C; other corners not yet seen, and the model bench shares the constant |
| Model bench's transistor runs stopped from its own block runs' frequencies, as in the trim bench | about 480 s, the fault rerun included | the block runs take 9 s and would run first; the model's frequencies agree with the transistors within about 0.5% |
| Fault vref_from_core aimed at a row shorter than model_agreement | up to 1000 s | the fault reruns three model points of eight ngspice runs each |
| Transient step 25 to 50 ns | about 30% of every trim and model run | rejected: f_P moved by 700 ppm (0.11 C) and its scatter grew from 150 to 560 ppm rms |
| One ngspice session for the reads of a point | under 1% | rejected: the operating points take under a second |

The trim pair at 10 and 60 C is simulated again at every temperature point of a corner, and the model bench
repeats it at tt, about 2300 s of the trim bench alone. signoff runs each temperature point as its own command
and benches share no results, so that repeat stays.
