# mobilitysense

mobilitysense is a microwatt temperature and NMOS-threshold monitor for SKY130, delivered as an IP block for
the memory-retention controller of a satellite power-management chip. Two self-biased current references
turn die temperature and the NMOS threshold into two currents, two MIM-ramp relaxation oscillators turn the
currents into frequencies, and a SystemVerilog conversion control counts both oscillators over 2^N cycles of
a 32.768 kHz clock. A Python decoder turns the two 12-bit codes into temperature and threshold shift after a
two-point trim at 10 and 60 C.

## 1. Block diagram

The analog top (`cells/mobilitysense.spice`) contains the blocks below, each in its own hand-written SPICE file.

```
VDDA ──┬──────────────┬───────────────────────────────────────────────┐
  ┌────┴─────┐ IBP   ┌┴────────────┐ RAMP_P, CMP_P ┌───────────┐  ┌────────────┐ OSC_P ┌─────────────────────┐
  │ ptat_ref ├──────►│             ├──────────────►│ relax_osc ├─►│ out_buffer ├──────►│ mobilitysense_ctrl  │─► temp_code[11:0]
  └──────────┘       │ mirror_bank │               └───────────┘  └────────────┘       │  (SystemVerilog)    │─► vth_code[11:0]
  ┌──────────┐ IBV   │  cascoded   │ RAMP_V, CMP_V ┌───────────┐  ┌────────────┐ OSC_V │                     │─► done
  │ vth_ref  ├──────►│             ├──────────────►│ relax_osc ├─►│ out_buffer ├──────►│                     │
  └──────────┘       └──────▲──────┘               └─────▲─────┘  └────────────┘       └──▲───────────┬──────┘
   bias_core                │ EN          VREF 0.5 V ────┘                     CLK, RST_N, START, N    │ EN
                            └──────────────────────────────────────────────────────────────────────┘
```

The blocks are listed in the following table.

| Block | File | Function |
|---|---|---|
| Threshold reference | `cells/vth_ref.spice` | Vgs/R self-biased source, I_V = V_GS / R_V, R_V = 33 units of res_xhigh_po |
| PTAT reference | `cells/ptat_ref.spice` | subthreshold beta multiplier, K = 8, R_P = 5 units |
| Bias core | `cells/bias_core.spice` | both references, each with a start-up that senses its running current, and each loop-break pair (VGN and VGK, D1 and M2G) brought out as two pins that the level above joins; drawn by `layout/bias_core.py` |
| Mirror bank | `cells/mirror_bank.spice` | cascoded PMOS copies, enable on the cascode gates; drawn by `layout/mirror_bank.py` |
| Relaxation oscillator | `cells/relax_osc.spice` | 0.52 pF MIM ramp to VREF through an NMOS-and-MIM filter, comparator biased from its own channel; drawn once by `layout/relax_osc.py` and placed twice |
| Output buffer | `cells/out_buffer.spice` | first stage tripping at an NMOS V_GS with its pull-up switched off through the pulse, then inverters; drawn by `layout/out_buffer.py` |
| PMOS threshold reference | `cells/vthp_ref.spice` | V_SG/R source on a pfet_01v8, I_VP = V_SG,P / R_VP, R_VP = 75 units, enabled by EN_P, with its own start-up; on the schematic, not yet in bias_core or the analog top |
| Conversion control | `rtl/mobilitysense_ctrl.sv` | warm-up, 2^N-cycle window, hold registers, done, and the threshold channel's mode (MODE, mode_p, mode_out) |
| Decoder and trim | `mobilitysense/decoder.py` | temperature from the PTAT code, NMOS or PMOS threshold shift from the code ratio, each mode with its own trim |
| Model | `mobilitysense/model.py` | references, channels, codes, trim and noise from block figures at the same corner |
| Logic flow | `flow/`, `benches/flow_bench.py` | Yosys and OpenROAD's stock flow on sky130hd at the slow and fast corners |

The PMOS threshold mode is partly built. The conversion control samples MODE and drives mode_p, and the decoder
and the model read the PMOS channel. vthp_ref is a schematic with its own block benches (`make blocks`), and it
does not yet settle after EN_P rises at every corner: at tt, 70 C and at ff_hot, 0 C its output swings between
near zero and microamperes (datasheet section 1.1). It is not yet drawn into bias_core, the mirror bank has no
IBV and IBVP selection, and the analog top has no MODE_P, so every conversion runs in NMOS mode and the mode's
rows are in `signoff/pending`.

With EN low the oscillator and buffer outputs are clamped to VSSA, so the monitor draws only the bias core's
current between conversions. EN may also be held high through the supply ramp, and both oscillators then start
on their own.

Every analog block is drawn by its own klayout.db script on the rows, channels and columns of
`layout/rows.py` (`make layout` writes `build/gds/CELL.gds`), checked by the kit's KLayout deck, Magic and
netgen, and every transistor row simulates the Magic extractions of all four. The wires between the blocks are
estimated from the floorplan in `doc/floorplan.md`. The pictures are made by `make layout-png`.

| Cell | Size (um) | Picture |
|---|---|---|
| bias_core | 146.45 x 85.89 | `doc/bias_core_layout.png` |
| mirror_bank | 138.68 x 45.40 | `doc/mirror_bank_layout.png` |
| relax_osc | 42.12 x 69.09 | `doc/relax_osc_layout.png` |
| out_buffer | 14.28 x 14.05 | `doc/out_buffer_layout.png` |

![bias_core layout](doc/bias_core_layout.png)

## 2. Use

Two commands set up a fresh machine and run everything. Both install the Python packages of
`requirements.txt` and build the logic for Icarus and ngspice's d_cosim.

| Command | What it runs |
|---|---|
| `make demo` | the whole circuit at the typical corner with its logic, then the trim bench at 27 C, and prints both codes with the decoded temperature and threshold shift |
| `make test` | the layout, the unit tests (decoder, trim, model, measurement, layout tables, logic in Icarus and in ngspice), then `signoff run` on every configuration in `signoff/` (with the model bench, the logic bench and the flow), then `signoff/pending` |
| `make crossings` | the block benches and the trim bench at the crossings of the ranges, and the slow supply ramp and dip, outside CI (recorded in `doc/crossings.md`) |
| `make mismatch-trim` | the trim bench under mismatch, 5 samples at tt, outside CI (recorded in `doc/crossings.md`) |
| `make model-records` | the model from block runs at every corner and supply, 0 to 70 C in 1 C steps, with resolution and noise at every N (writes `mobilitysense/records/` and `doc/records/`) |
| `make mismatch-corners` | the mismatch bench, 30 samples at each corner (writes `doc/records/mismatch_corners.csv`) |
| `make logic`, `make flow` | the logic testbenches in Icarus and the logic flow by hand, into `build/` |
| `make plots` | the datasheet's curves from `build/signoff/mobilitysense` and the model records |

`.ci/run` calls `make test` and prints its own wall time.

## 3. Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off.
`signoff run signoff/mobilitysense.toml` runs every bench at the four locked corners (tt; ss, 1.62 V, 0 C;
ff, 1.98 V, 70 C; fs, 1.62 V, 70 C) and holds each figure to the specification's limits in
`signoff/mobilitysense.limits.toml`, which is a locked copy, and plants its two faults
(`tests/faults/window_off_by_one.patch` against the logic bench and `tests/faults/vref_from_core.patch` against
the model's agreement). `signoff run signoff/bias_core.toml` checks the drawn core alone: DRC, LVS, its
extraction, the start-up row from `signoff/bias_core.limits.toml`, also locked, the project's own recovery row,
and its two planted faults (`tests/faults/kick_on_sense_node.patch` against the recovery row and
`tests/faults/crossed_k_unit.patch` against LVS). `signoff/mirror_bank.toml`, `signoff/relax_osc.toml` and
`signoff/out_buffer.toml` check each of the other drawn blocks alone in the same way, with the supply row of its
locked limits file on its extraction (copy_supply, osc_supply and buffer_current), and the oscillator's planted
layout fault (`tests/faults/crossed_input_pair.patch`, which crosses the comparator's input pair) against LVS.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is listed in `signoff/pending`, which also lists every part of the specification that is not
built yet.

The transients of the monitor use gear integration, because the trapezoidal rule let the comparator latch jump
between its two stable states within one time step. The powerup bench is the exception and runs the trapezoidal
rule with a tight truncation control, because at its step gear held the latch on its unstable balance after
power-up (`doc/design_failures.md`). Every measurement of oscillator periods checks each period of
its window against its neighbours, so an extra or a missing edge fails the run instead of moving a reading. The
trim and model benches end each run as soon as both oscillators have their 20 periods.

The sign-off's CPU time, user and system of every process, is to stay within 9000 s, so that CI also fits its
time limit on a machine with two cores. `.ci/run` prints it beside the wall time, and `doc/ci_budget.md` gives the
cost of each kind of run and the comparison behind the trim runs' step and tolerance.

## 4. Results

The runs in this section are those that `.ci/run` made on a clean clone of the commit that they name, on a
machine with 8 cores and nothing else running. It printed a CPU time of 14900 s and a wall time of 1952 s, and
bias_core, mirror_bank, relax_osc, out_buffer and mobilitysense all ended SIGNOFF PASS. The CPU time misses its
budget of 9000 s (`signoff/pending`, `doc/ci_budget.md`).

<!-- results: generated by python3 -m mobilitysense.results -->
The table below is the row table of `signoff run signoff/mobilitysense.toml` on commit 15da131, run on 2026-12-24 08:41 UTC, whose verdict was PASS. Every bench simulates bias_core, mirror_bank, relax_osc and out_buffer from their Magic extractions (capacitance only), with the wire loads between the blocks from the floorplan (doc/floorplan.md). The loop bench holds the extracted core alone. The mismatch row comes from the model, whose block figures the mismatch bench simulates on the same netlists, and the model_agreement row compares the model, fed by the model bench's own block runs, with that bench's transistor runs. The logic rows come from Icarus and the flow rows from Yosys and OpenROAD on sky130hd, which simulate no process corner of their own and are listed under tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Analog supply current averaged over a conversion (transistors, drawn core extracted) | at most 0.6 | 0.35431 | uA | tt | 0.35431 | 0.35431 | met |
| Analog supply current averaged over a conversion, stretch (transistors) | at most 0.3 | 0.35431 | uA | tt | 0.35431 | 0.35431 | missed (stretch) |
| Temperature error after trim, every supply (transistors) | at least -2.5, at most 2.5 | 0.5042 | C | fs_low temp=70 | -0.4197 | 0.5042 | met |
| Temperature error after trim at the typical corner, stretch (transistors) | at least -1, at most 1 | -0.4197 | C | tt temp=0 | -0.4197 | 0.2459 | met (stretch) |
| Spread of the trimmed temperature reading from 1.62 to 1.98 V (transistors) | at most 1.5 | 0.6655 | C | tt temp=0 | 0.1513 | 0.6655 | met |
| Largest temperature error after trim over 0 to 70 C, 3 sigma under mismatch (model) | at least -3, at most 3 | 0.21092 | C | tt, 3sigma of 30 samples | -0.036127 | 0.21092 | met |
| Threshold-shift error after trim against the DC reference (transistors) | at least -10, at most 10 | -4.6871 | mV | fs_low temp=0 | -4.6871 | 2.798 | met |
| Larger of the two codes at N = 10, over supply and threshold shift (transistors) | at most 4095 | 1928 | count | ff_hot temp=70 | 1056 | 1928 | met |
| Codes from the logic against the oscillator periods of the same run (transistors) | at most 1 | 0.066709 | count | tt | 0.066709 | 0.066709 | met |
| Codes from the logic against the oscillator periods of the same run, 0 and 70 C (transistors) | at most 1 | 0.87212 | count | ss_cold temp=70 | 0.18543 | 0.87212 | met |
| First done after the start of a 100 us supply ramp, N = 4 (transistors) | at most 1.5 | 1.175 | ms | tt temp=0 | 1.1749 | 1.175 | met |
| First codes against their final value, N = 4 (transistors) | at most 5 | 1.7746 | % | ff_hot temp=70 | 0.54722 | 1.7746 | met |
| PTAT reference within 5% of its final current after the start of a 100 us supply ramp (transistors) | at most 500 | 166.45 | us | ss_cold temp=70 | 100.96 | 166.45 | met |
| Threshold reference within 5% of its final current after the start of a 100 us supply ramp (transistors) | at most 500 | 142.13 | us | ss_cold temp=0 | 99.848 | 142.13 | met |
| Return ratio of the PTAT reference's self-bias loop at DC (transistors) | at most 0.8 | 0.33744 |  | ff_hot temp=0 | 0.33586 | 0.33744 | met |
| Phase margin of the threshold reference's feedback loop (transistors) | at least 45 | 70.296 | deg | ss_cold temp=0 | 70.296 | 73.875 | met |
| Trimmed temperature of the model against the transistors | at most 0.5 | 0.0365 | C | tt temp=70 | 0.0209 | 0.0365 | met |
| Failed checks of the self-checking RTL bench (Icarus) | at most 0 | 0 | count | tt | 0 | 0 | met |
| Values of N from 4 to 10 converted and checked by the RTL bench (Icarus) | at least 7 | 7 | count | tt | 7 | 7 | met |
| Outputs unknown after reset (Icarus) | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup and hold slack at the slow and fast corners with a 5% derate (OpenROAD) | at least 0 | 0.1061 | ns | tt | 0.1061 | 0.1061 | met |
| Routing and DRC violations of the routed logic (OpenROAD) | at most 0 | 0 | count | tt | 0 | 0 | met |
| Core area of the routed logic, reported only (OpenROAD) | no limit | 12262 | um2 | tt | 12262 | 12262 | measured (stretch) |
| Analog supply current after en falls, oscillator outputs clamped (transistors) | at most 0.6 | 0.1894 | uA | ff_hot temp=70 | 0.13557 | 0.1894 | met |
| Edges of the slower oscillator from 500 to 600 us, EN high from the start of a 100 us supply ramp (transistors) | at least 4 | 5 | count | ss_cold temp=0 | 5 | 9 | met |
| Comparator trip less VREF at nominal and +-40 mV thresholds (transistors) | at least -2, at most 2 | -1.1251 | mV | fs_low temp=70 | -1.1251 | -0.2532 | met |
| Worst res_xhigh_po node beyond the rails in the conversion bench (transistors) | at most 50 | 0.21664 | mV | ss_cold temp=0 | 1.0282e-19 | 0.21664 | met |
| Worst res_xhigh_po node beyond the rails in the startup bench (transistors) | at most 50 | 0.21035 | mV | ss_cold temp=0 | 1.7223e-21 | 0.21035 | met |
| Worst res_xhigh_po node beyond the rails in the loop bench (transistors) | at most 50 | 0 | mV | tt temp=0 | 0 | 0 | met |
| Worst res_xhigh_po node beyond the rails in the powerup bench (transistors) | at most 50 | 0.21725 | mV | ss_cold temp=0 | 4.0966e-20 | 0.21725 | met |

The table below is the row table of `signoff run signoff/bias_core.toml` on commit 15da131, run on 2026-12-24 08:10 UTC, whose verdict was PASS. The drawn core alone: DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen, and the start-up and recovery rows on the extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Both references of the drawn core within 5% of their final current after the start of a 100 us supply ramp (extracted layout) | at most 500 | 165.29 | us | ss_cold temp=70 | 101.22 | 165.29 | met |
| Worst res_xhigh_po node beyond the rails from the supply ramp (extracted layout) | at most 50 | 0.20736 | mV | ss_cold temp=0 | 4.684e-20 | 0.20736 | met |
| Larger change of the two output currents 400 us after both loops were held at VSSA for 100 us and released (extracted layout) | at most 5 | 0.29363 | % | ff_hot temp=0 | 0.088658 | 0.29363 | met |
| Worst res_xhigh_po node beyond the rails in the recovery bench (extracted layout) | at most 50 | 12.657 | mV | ss_cold temp=0 | 4.0081 | 12.657 | met |

The table below is the row table of `signoff run signoff/mirror_bank.toml` on commit 15da131, run on 2026-12-24 08:10 UTC, whose verdict was PASS. The drawn mirror bank alone: DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen, and the supply row on the extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output current change of the drawn mirror bank from 1.62 to 1.98 V at a fixed input (extracted layout) | at least -0.15, at most 0.15 | 0.087315 | % | ff_hot temp=0 | 0.045526 | 0.087315 | met |

The table below is the row table of `signoff run signoff/relax_osc.toml` on commit 15da131, run on 2026-12-24 08:43 UTC, whose verdict was PASS. The drawn oscillator alone: DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen, the supply row on the extracted layout, and its planted layout fault.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Period change of the drawn oscillator from 1.62 to 1.98 V at fixed currents (extracted layout) | at least -0.5, at most 0.5 | -0.32948 | % | ss_cold temp=0 | -0.32948 | -0.088455 | met |

The table below is the row table of `signoff run signoff/out_buffer.toml` on commit 15da131, run on 2026-12-24 08:42 UTC, whose verdict was PASS. The drawn output buffer alone: DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen, and the supply current row on the extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Average supply current of the drawn output buffer at 100 kHz (extracted layout) | at most 24 | 8.7292 | nA | tt | 8.7292 | 8.7292 | met |
<!-- end of results -->

## 5. Documents

| File | Contents |
|---|---|
| `doc/datasheet.md` | the datasheet, with its curves and `doc/plots.py`, which draws them |
| `doc/records/` | model records from `make model-records` and `make mismatch-corners` |
| `doc/design_review.rst` | review findings with the test or run that covers each |
| `doc/design_failures.md` | failures met while designing, with cause and fix |
| `doc/crossings.md` | block and trim benches at the crossings of the ranges, and the trim bench under mismatch |
| `doc/ci_budget.md` | CPU time of each bench and the CI budget |
| `signoff/pending` | rows not met and parts not built, with reasons |
