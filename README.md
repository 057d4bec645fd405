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
| Bias core | `cells/bias_core.spice` | both references |
| Mirror bank | `cells/mirror_bank.spice` | cascoded PMOS copies, enable on the cascode gates |
| Relaxation oscillator | `cells/relax_osc.spice` | 0.52 pF MIM ramp to VREF, comparator biased from its own channel |
| Output buffer | `cells/out_buffer.spice` | first stage tripping at an NMOS V_GS, then inverters |
| Conversion control | `rtl/mobilitysense_ctrl.sv` | warm-up, 2^N-cycle window, hold registers, done |
| Decoder and trim | `mobilitysense/decoder.py` | temperature from the PTAT code, threshold shift from the code ratio |

With EN low the oscillator and buffer outputs are clamped to VSSA, so the monitor draws only the bias core's
current between conversions.

## 2. Use

Two commands set up a fresh machine and run everything. Both install the Python packages of
`requirements.txt` and build the logic for Icarus and ngspice's d_cosim.

| Command | What it runs |
|---|---|
| `make demo` | the whole circuit at the typical corner with its logic, then the trim bench at 27 C, and prints both codes with the decoded temperature and threshold shift |
| `make test` | the unit tests (decoder, trim, measurement, logic in Icarus and in ngspice), then `signoff run` on every configuration in `signoff/`, then `signoff/pending` |

`.ci/run` calls `make test` and prints its own wall time.

## 3. Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off.
`signoff run signoff/mobilitysense.toml` runs every bench at the typical, slow-cold and fast-hot corners and
holds each figure to the specification's limits in `signoff/mobilitysense.limits.toml`, which is a locked
copy. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, which also lists every part of the specification that is not built yet.

## 4. Results

RESULTS_TABLE

## 5. Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | review findings with the test or run that covers each |
| `doc/design_failures.md` | failures met while designing, with cause and fix |
| `signoff/pending` | rows not met and parts not built, with reasons |
