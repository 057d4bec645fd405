# mobilitysense CI budget

CI (`.ci/run`, which calls `make test`) runs the unit tests and then `signoff run` on signoff/bias_core.toml and
signoff/mobilitysense.toml, with the four locked corners tt, ss_cold, ff_hot and fs_low. The budget is the CPU
time of every process that CI starts, user and system, and it is held to 9000 s so that CI also ends within its
time limit on a machine with two cores. `.ci/run` prints that CPU time beside its wall time. signoff runs
independent simulations side by side and every ngspice run holds one core.

## 1. Cost of one run

Nearly all of the CPU time goes to transients of the whole monitor. The table below gives single runs on the
machine of the CI run named in section 4, each made while other simulations shared the machine, so each figure
may be a few percent high. The deck runs are the transistor read of
`signoff sim signoff/mobilitysense.toml model --corner tt --at temp=35` on commit 4503b86, simulated again to
500 us under the sign-off's .spiceinit with only the integration method and step changed.

| Run | Simulated | Time points | CPU |
|---|---|---|---|
| read deck, trapezoidal, 25 ns | 500 us | 24903 | 318 s |
| read deck, gear, 25 ns | 500 us | 28135 | 335 s |
| read deck, gear, 50 ns | 500 us | 18984 | 287 s |
| read deck, gear, 100 ns | 500 us | 14412 | 252 s |
| read deck, trapezoidal, 5 ns | 500 us | 104935 | 1078 s |
| read deck, gear, 25 ns, reltol 1e-3 | 300 us | 12765 | 139 s |
| read deck, gear, 50 ns, reltol 1e-3 | 300 us | 7214 | 128 s |
| model bench at tt, 35 C, before the cuts (commit 4503b86) | 8 runs | | 978 s |
| model bench at tt, 35 C, after the cuts (commit 58b31ad) | 8 runs | | 595 s |

A time point of the whole monitor costs about 11 to 17 ms, so a transient's cost follows the number of points,
which the step sets on the ramps and the tolerance sets at the trips. Doubling the step saves only 14 %,
because the points that it removes are the cheap ones.

Most of a time point goes to the kit's res_xhigh_po model. ngspice's `rusage all` on the first 300 us of the
conversion deck at tt (tt, 27 C, 50 ns, gear, run alone) gave 90 s of CPU, 65 s of it in loading the matrix and
5 s in factoring it (1379 equations, 23667 iterations). The same deck with the card's voltage-dependent body
resistance replaced by its constant value, in a copy of the model file outside the project, took 38 s for the
same 8344 time points. The body expression of the 40 units (a square root and a hyperbolic tangent of node
voltages, with their derivatives) is evaluated at every iteration and takes about 58 % of the run. KLU in place
of the default sparse solver took 85 s. Neither is a cut that the sign-off can take: the card is the kit's, and
the solver saves 6 %.

## 2. Step and tolerance of the trim runs

The trim rows leave room of about 1 C against their limits (temperature error within 2.5 C and supply shift at
most 1.5 C, worst 0.46 and 0.68 C at the last landing), while the model's agreement allows 0.5 C. The trim bench
was run at tt, 0, 35 and 70 C, with gear integration, the early stop of section 3 and a 60 us settling time, at
three settings (`signoff sim signoff/mobilitysense.toml trim --corner tt --at temp=T` on the tree of commit
58b31ad with `SETTLE_S` and the numerics set as listed). The table below gives its figures. The 25 ns runs met
the bench's 40-minute limit before their +40 mV run while they shared the machine, so they have no +40 mV figure.

| Figure | 25 ns, 1e-4 | 50 ns, 1e-4 | 50 ns, 1e-3 |
|---|---|---|---|
| temp_error_c at 0 C, 1.62 / 1.8 / 1.98 V | -0.347 / +0.052 / +0.336 | -0.179 / -0.020 / +0.492 | -0.047 / +0.057 / +0.053 |
| temp_error_c at 35 C | -0.345 / -0.021 / +0.293 | -0.330 / +0.005 / +0.193 | -0.148 / -0.062 / +0.334 |
| temp_error_c at 70 C | -0.186 / +0.059 / +0.362 | -0.401 / -0.040 / +0.151 | +0.341 / +0.350 / +0.617 |
| supply_shift_c at 0 / 35 / 70 C | 0.682 / 0.638 / 0.549 | 0.671 / 0.523 / 0.552 | 0.103 / 0.483 / 0.275 |
| vth_error_mv at -40 mV, 0 / 35 / 70 C | 0.916 / 1.106 / 0.893 | 1.155 / 1.124 / 0.842 | 1.346 / 1.270 / 1.234 |
| vth_error_mv at +40 mV, 0 / 35 / 70 C | | -1.611 / -1.343 / -1.030 | -0.738 / -0.602 / -0.981 |
| code_max_n10 at 0 / 35 / 70 C | | 1542 / 1560 / 1698 | 1544 / 1561 / 1696 |
| CPU per point, 0 / 35 / 70 C | over 1413 / 1331 / 1369 s | 1381 / 1286 / 1301 s | 850 / 797 / 851 s |

Against 25 ns, 1e-4, the 50 ns runs at 1e-4 move the trimmed readings by up to 0.21 C and save under 10 % of the
CPU. At 1e-3 they move by up to 0.53 C and the supply shift by up to 0.58 C, and save about 40 %. The same deck
at 25 ns, 1e-4 runs 0.19 % fast against a 5 ns trapezoidal run and at 25 ns, 1e-3 0.05 % fast, so the tolerance
moves the readings about as much as the step, and the trim takes out the common part. The trim rows run at
50 ns and 1e-3, where every figure keeps at least 1.8 C, 0.9 C and 8 mV of room at tt. The model bench keeps
25 ns and 1e-4 for its transistor runs, because its limit is 0.5 C.

## 3. Runs that end once their periods are in

A trim or model run needs 20 whole periods of each oscillator after the settling time. Each run now halts its
transient at breakpoints one period apart (ngspice's `stop when` and `resume`), counts both oscillators' edges
after the settling time, and ends as soon as both have 21. The first breakpoint and the latest end come from a
frequency band taken from the run before it, so a run ends within one period of its last edge. Before, each run
stopped at a fixed time with 0.9 of the expected frequency and two spare periods, and the 10 C trim and the model
bench's runs at 500 us. At tt, 35 C with a 60 us settling time, the 10 C trim ended at 329 us and the 60 C trim at 285 us.

The settling time before the first counted edge is 30 us, down from 60 us. In the 500 us gear run at 25 ns of
section 1, the first edges come at 17 us, and 20-period windows that start at 10, 20, 30, 45, 60 and 100 us give
f_P within 120 ppm of one another (0.02 C), so the oscillators have settled by their first edge.

## 4. Step of the conversion run

The conversion bench compares each code with the oscillator periods of the same run, so its step need not
resolve the ramp as the trim rows must. The table below compares the conversion run at three points at a 50 ns
step (the clean-clone CI of commit be10afb) with the same bench at 100 ns (`signoff sim
signoff/mobilitysense.toml conversion --corner C --at temp=0` on commit 4f75156 with only the step changed,
three runs sharing the machine). Doubling the step takes out 30 % of the time points and about a fifth of the
time, and moves every figure well inside its limit.

| Figure | tt, 0 C, 50 / 100 ns | ss_cold, 0 C, 50 / 100 ns | ff_hot, 0 C, 50 / 100 ns |
|---|---|---|---|
| code_error_counts (at most 1) | 0.598 / 0.699 | 0.670 / 0.702 | 0.192 / 0.539 |
| first_code_error_pct (at most 5) | 0.78 / 1.66 | 2.31 / 1.80 | 0.40 / 1.01 |
| iavg_ua | 0.3370 / 0.3352 | 0.2809 / 0.2799 | 0.4173 / 0.4160 |
| f_p_khz | 78.16 / 78.57 | 60.05 / 60.27 | 104.87 / 105.51 |
| time points | 63936 / 44670 | 57941 / 39582 | 71139 / 52482 |
| run time | 932 / 813 s | 798 / 702 s | 1345 / 1000 s |

The conversion bench runs at 100 ns. The supply current reads 0.5 % lower than at 50 ns, against a limit that
leaves 43 % of room at tt.

## 5. CI

The table below gives the CPU time and wall time that `.ci/run` printed on clean clones on this machine. The run of
commit 756166f shared the machine with `make crossings` and `make mismatch-corners` for most of its length, so
its wall time is long and its CPU time a few percent high. It failed on the powerup row, which the next commit
repaired (`doc/design_failures.md`). From a951750 on, CI also signs off the three drawn blocks, and every
monitor bench simulates all four extractions. The run of a951750 failed on a trim run that found the resistor's
false operating point, which d382fd9 repaired (`doc/design_failures.md`, section 7).

| Commit | CPU time | Wall time | Verdict |
|---|---|---|---|
| 756166f | 29534 s | 5918 s | bias_core PASS, mobilitysense FAIL (powerup_running) |
| be10afb | 31260 s | 3999 s | bias_core PASS, mobilitysense PASS, exit 0 |
| a951750 | 34447 s | 4576 s | bias_core, mirror_bank, relax_osc, out_buffer PASS, mobilitysense FAIL (trim at ff_hot, 70 C) |
| d382fd9 | 34108 s | 4428 s | bias_core, mirror_bank, relax_osc, out_buffer, mobilitysense PASS, exit 0 |
| 1b4cb17 | 37911 s | 4909 s | bias_core, mirror_bank, relax_osc, out_buffer, mobilitysense PASS, exit 0 |
| 64aea27 | 16904 s | 2218 s | bias_core, mirror_bank, relax_osc, out_buffer, mobilitysense PASS, exit 0 |
| 15da131 | 14900 s | 1952 s | bias_core, mirror_bank, relax_osc, out_buffer, mobilitysense PASS, exit 0 |

The runs of d382fd9 and 1b4cb17 simulate the same analog netlists. 1b4cb17 adds the logic's MODE pins, tied
low in the conversion deck, and otherwise changes the decoder and cells and benches that CI does not simulate. The 11 % between their CPU times is the machine's own
spread: the 300 us conversion deck of section 6 took 51.3 s of CPU and, run alone an hour later, 107.9 s.
64aea27 and 15da131 change only documents after 1b4cb17, and their runs printed the same figure in every row, so
their CPU times, under half of 1b4cb17's, do not come from the design. What made the machine that much faster was not traced.

The budget of 9000 s is not met. Four cuts were made and measured: runs that end once their periods are in,
with a 30 us settling time (section 3), a 50 ns step for the trim rows (under 10 % of their CPU), a 1e-3
tolerance for them (about 40 %) and a 100 ns step for the conversion run (about a fifth of its time, section 4). On this machine a time point of the whole monitor costs 11 to 17 ms, so the
largest remaining shares are the nine conversion runs (1.95 ms each, about 900 s of CPU for the one at tt, 0 C), the twelve trim
points (about 800 s each), the 30 mismatch samples (about 170 s each) and the model bench with its fault (six
points of about 600 s). The next cuts would have to shorten the conversion run or share the trim pair between the
temperatures of a corner, which the sign-off's benches do not allow today.

## 6. Cost of the PMOS reference's resistor

The PMOS threshold reference was planned with R_VP of about 36 MOhm, 68 units of the core's unit resistor, and
vthp_ref has 75 (`cells/vthp_ref.spice`). Once the reference is drawn into bias_core, every unit is simulated in
every whole-monitor run, enabled or not. The conversion deck of the clean-clone CI of d382fd9 at
tt was run for its first 300 us under the sign-off's .spiceinit, once as it is and once with 68 units in
series from VDDA to a node held by an off NMOS, as a disabled R_VP would sit. The table below gives both.

| Deck | Time points | Iterations | CPU |
|---|---|---|---|
| conversion deck, tt, 300 us | 5409 | 17896 | 51.3 s |
| the same with 68 more units | 5425 | 18323 | 90.1 s |

The time points stay the same, and each costs 75 % more, so with R_VP drawn as 68 units every transient of the
monitor would take about 1.75 times as long, and with 75 units about 1.8 times. Fewer and longer strips would cost in proportion to their number.
