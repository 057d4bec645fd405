.. ==============================================================================
.. design_review.rst  review findings and their covers
.. ==============================================================================

mobilitysense design review
===========================

1. Findings
-----------

The plan was reviewed before any circuit was designed, and the fixes are part of the design. The table below
lists each finding with the case that failed, its severity, the fix, and the test or run that covers it. A
cover that belongs to work not built yet is marked as such and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The current-feedback term of the threshold decode was added with the wrong sign, so +40 mV read
       46 mV at tt and -40 mV at ff_hot, 70 C read 10.6 mV off.
     - high
     - The term n U_T ln(V_GS / line(T)) is subtracted.
     - ``tests/test_decoder.py::test_threshold_shift_known`` (+40 and -40 mV at 0 and 70 C, 0.5 mV band)
       and the ``vth_error`` row of the trim bench.
   * - R2
     - Back-to-back windows overwrote the count before capture, and a stopped oscillator kept its old code.
     - high
     - Oscillator-domain hold registers loaded on the fall of the synchronised gate, counters cleared from the
       clock side, next window only after capture.
     - ``tests/rtl/tb_ctrl.sv`` through ``tests/test_rtl.py`` (back-to-back conversions at N = 4 and 10,
       unequal rates, a stopped oscillator), the logic bench ``benches/logic_bench.py`` with
       ``tests/rtl/tb_logic.sv`` (every N from 4 to 10 at the model's rates, rows ``logic_failures`` and
       ``logic_coverage``), and the ``conversion`` rows.
   * - R3
     - ngspice drops the body coefficient of res_xhigh_po, which silicon has, so a straight-line trim would
       pass in simulation and leave up to 1.36 C in silicon.
     - high
     - The decoder fits f proportional to T / r(T) with the card's constants, and the trim bench puts the
       coefficient back for every run through the sheet-resistance parameter.
     - Each trim run prints one unit resistor against the card and fails beyond 0.1 %
       (``benches/trim_bench.py``), ``tests/test_decoder.py::test_temperature_at_resistor_corners``,
       ``tests/test_resistor.py``, and the ``temp_error`` and ``code_range`` rows.
   * - R4
     - Standard-threshold PMOS need 0.84 to 0.99 V of V_SG at ss_cold, which leaves two stacks without
       headroom at 1.62 V.
     - high
     - pfet_01v8_lvt in the comparator pair and every stacked mirror, a local comparator tail.
     - The reference block bench ``benches/refs_dc.sp`` (``make blocks``, outside CI) prints each stack's
       saturation margin at ss_cold with every NMOS at +40 mV, and ``benches/osc_shift.sp`` runs the
       oscillator channels there.
   * - R5
     - Comparator and buffer delay moved with VDDA by 100 to 200 ns, 2 to 4 C of supply shift.
     - high
     - Regenerative comparator output stage, first buffer stage tripping at an NMOS V_GS.
     - ``benches/osc.sp`` (``make blocks``, outside CI) prints the delay share at 1.62, 1.8 and 1.98 V, and
       the ``supply_shift`` row.
   * - R6
     - The frequency plan had under 20 % margin at both ends of the code range.
     - medium
     - About 93 kHz with 0.52 pF, every second period counted at N = 10, units sized from the card's
       effective width.
     - ``code_range`` and ``startup_settle`` rows, ``tests/test_decoder.py::test_codes_and_periods_per_count``,
       and the N = 10 case of the RTL test.
   * - R7
     - The start-up timeline left out the reset synchroniser and the reference settling.
     - medium
     - 12 warm-up cycles, capture 3 cycles after the close, first codes against the final frequency.
     - ``benches/startup.sp`` prints each reference's error at 550 us, and the ``startup_time`` and
       ``startup_settle`` rows.
   * - R8
     - The threshold budget used 1.2 mV/K where the decode is sensitive at about 3 mV/K.
     - medium
     - Budget at 3 mV/K, temperature error at the shift points held to 1.5 C.
     - The trim bench prints the decoded temperature beside each threshold reading, and the ``vth_error``
       row.
   * - R9
     - Overriding delvto or the global threshold parameter does not give an exact 40 mV shift.
     - medium
     - Each NMOS's evaluated delvto is read and altered by exactly 40 mV, the DC reference included.
     - The trim bench's guard on the DC reference (R13).
   * - R10
     - The CPU estimate left out the longest run.
     - medium
     - The conversion run ends shortly after the second done.
     - Wall time printed by ``.ci/run``.
   * - R11
     - The hold registers were never cleared, so a dead oscillator returned its last code.
     - high
     - Counters and hold registers are cleared together after capture, and by rst_n.
     - ``tests/rtl/tb_ctrl.sv`` and ``tests/rtl/tb_logic.sv`` stop an oscillator after a conversion and
       require 0 at the next done. The reset test ``tests/rtl/tb_reset.sv`` checks every output for X and
       Z from power-up, through a reset in mid-conversion and with an oscillator stopped from power-up
       (row ``logic_reset``).
   * - R12
     - Nothing checked that the resistor coefficient was restored.
     - medium
     - Every temperature is a run of its own, and each run checks one unit against the card.
     - The printed unit check of the trim bench, of every run of the mismatch bench, and of every block
       and transistor run of the model bench (``benches/model_bench.py``).
   * - R13
     - The applied-shift guard could pass with nothing shifted.
     - medium
     - The shift is applied after the last reset, and the guard is the DC reference's measured V_GS change,
       40 +- 1 mV.
     - That guard in ``benches/trim_bench.py``.
   * - R14
     - The decks count about 0.2 points easier than silicon at ss_cold, 0 C, N = 4.
     - low
     - None in the circuit, the margin is kept.
     - Not covered. The model has no start-up figure, so the margin of the ``startup_settle`` row is the
       only guard.
   * - S1
     - With EN low the oscillator outputs lost their bias and could creep to the buffer's trip point, drawing
       microamps between conversions, and no row measured idle current.
     - high
     - EN goes to relax_osc and out_buffer, which clamp their outputs to VSSA while it is low.
     - The ``idle_current`` row of ``signoff/mobilitysense.toml`` (``conversion.idle_ua``, after en falls,
       at 0 and 70 C at every corner) and the EN-low part of ``benches/osc.sp``.

2. Findings on the first circuit and the drawn core
---------------------------------------------------

The first circuit was read device by device with its benches rerun at the three corners, and the plan of the
drawn core was read for faults between the layout, the extraction, the benches and the rows. The table below
lists these findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - With EN high through a 100 us supply ramp, neither oscillator switched after 500 us at 0 C, and the
       PTAT oscillator stopped at 70 C. The local VREF node behind the filter's res_xhigh_po unit sat near
       12 V, a false solution of the resistor's model, and under it lay a real lock-up: the ramp passed VREF
       before the comparator was alive, the first trip came with the release node low, and the release PMOS
       and the latch pull-down held Y at mid-rail.
     - high
     - The filter's series element is two NMOS in triode, and the release PMOS XPR is 4 um long, so the
       latch pull-down wins while X is high and the ramp is always reset.
     - The ``powerup_running`` row of ``signoff/mobilitysense.toml`` (``benches/powerup.sp``, EN through
       10 kOhm to the supply, at least 4 edges of each oscillator from 500 to 600 us, 0 and 70 C at every
       corner). Each deck and command bench checks its res_xhigh_po nodes against the rails.
   * - V2
     - The product package held the trim bench and the conversion post script.
     - medium
     - Bench scripts and their helpers (``trim_bench``, ``conversion_post``, ``waveform``, ``netlist``) are
       in ``benches/``. ``mobilitysense/`` holds the decoder, the resistor card and the model.
     - The tree itself.
   * - V3
     - ``make demo`` was silent for minutes and showed no resolution.
     - low
     - A progress line per simulation, and the resolution per count at N = 4 and 10 beside each reading.
     - The demo's output.
   * - V4
     - The block benches had not been rerun after the last oscillator fix.
     - low
     - They are rerun with the crossings.
     - ``make crossings``, recorded in ``doc/crossings.md``.
   * - V5
     - ``code_range`` could never fail, because codes were saturated at 4095 before the row saw them.
     - medium
     - The trim bench prints the count that the counter would need, unsaturated.
     - The ``code_range`` row and a unit test with a frequency above full scale in
       ``tests/test_decoder.py``.
   * - E1
     - A dead reference, or one held at a wrong current by a start-up that never lets go, passed the start-up
       rows in about 100 us.
     - high
     - A reference whose current at the end of the run lies outside 12 to 50 nA reads the run's length.
     - ``ptat_startup``, ``vth_startup`` and ``core_startup``, and the ``kick_on_sense_node`` fault of
       ``signoff/bias_core.toml`` (the start-up fault before the sensing start-up read 1200 us at tt, 0 C).
   * - E2
     - Once bias_core is drawn, a patch to its schematic alone never reaches a simulation.
     - high
     - A slip in the drawn core patches the schematic and the layout script alike, and its build redraws.
     - ``tests/faults/kick_on_sense_node.patch`` with ``build = "make layout"``, aimed at ``core_recovery``.
   * - E3
     - The two-point trim removes every constant offset and gain, so such a slip can't move a trimmed figure.
     - high
     - The fault that moves a model figure breaks an assumption of the model's equations.
     - ``tests/faults/vref_from_core.patch`` in ``signoff/mobilitysense.toml``, aimed at
       ``model_agreement``. It ties the PTAT comparator's reference to vgn, so the trip level falls with
       temperature. Three slips that only moved a delay share or a ratio read 0.13 C or less, and are
       recorded in ``doc/design_failures.md``.
   * - E4
     - Benches reached into bias_core's hierarchy, which the flat extraction renames.
     - high
     - The DC reference takes its current from IBV through an ammeter, the trim bench builds its NMOS list
       from the netlist given and checks its count, its nodesets follow the netlist's form, and both
       loop-break pairs are pins of bias_core, joined in the analog top and in every deck.
     - Every row of ``signoff/mobilitysense.toml``, run on the extracted core, and the netlist tests on a
       flat and a hierarchical case in ``tests/cases/``.
   * - E5
     - Swapping two identical devices of a common-centroid group leaves the netlist unchanged, so LVS can't
       see it.
     - medium
     - The layout fault crosses a connection that changes the netlist, and the layout script prints each
       matched group's centroid offset.
     - ``tests/faults/crossed_k_unit.patch`` under LVS in ``signoff/bias_core.toml``, and
       ``tests/test_layout.py``, which holds every matched transistor group's offset at zero.

3. Findings on the model, the logic bench and the flow
------------------------------------------------------

The model bench, the logic bench and the flow were read against the benches that they compare with. The table
below lists the findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - The body of res_xhigh_po is silent in .noise. A unit gave 2 % of its 4kTR density, only its heads,
       so the references' noise would have left out their resistors.
     - high
     - The noise run replaces every unit by a plain resistor of the card's value at its temperature.
     - Every model bench run prints ``unit_noise_share`` from a kit unit, and
       ``tests/test_model_bench.py`` checks the replacement.
   * - M2
     - Clamping the ramp with an NMOS switch for .noise adds the switch's kT/C, about 90 uV rms on 0.52 pF,
       to the comparator's input.
     - medium
     - The noise run holds each ramp through a 10 kOhm resistor with noisy=0.
     - ``tests/test_model_bench.py::test_noise_top_holds_the_ramps_through_noiseless_resistors``.
   * - M3
     - The block runs wire the channels as the analog top is meant to, so a wiring slip in the top reaches
       the transistor runs only.
     - medium
     - Intended. The ``model_agreement`` row compares the two, and a slip that bends the trimmed reading
       fails it.
     - The ``vref_from_core`` fault (0.75 to 0.93 C at 0, 35 and 70 C, limit 0.5 C).
   * - L1
     - A full false path or clock group on the crossings between clk and the oscillator clocks would leave
       them untimed.
     - medium
     - Every crossing keeps a bound of one oscillator period without clock latency, and only its hold check
       is false.
     - ``flow/constraint.sdc`` and the ``flow_slack`` row.

4. Findings on the repairs, the fourth corner and the remaining blocks
---------------------------------------------------------------------

The state with every row met at three corners and the core drawn was reviewed against the plan of the repairs,
the fs_low corner and the drawing of the other blocks. The table below lists the findings in the same form.
D1 and R4 are covered by the drawing of mirror_bank, relax_osc and out_buffer, each with its own configuration
and locked row, and by the monitor's rows on the four extractions.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - U1
     - Both loops opened on their loop-break pins after start-up and the gate sides held at VSSA for 100 us
       left the PTAT reference dead at 0 C at every corner, because each start-up was a one-shot on a
       capacitor and the zero-current state a DC solution. A mismatch sample at ss_cold fell into it in DC.
     - high
     - A start-up that senses the running current in each reference: a cascoded copy holds the kick gate
       low, a PMOS pull-up lifts it while the current is missing (the PTAT pull-up a copy of the threshold
       reference's current, the threshold pull-up gated by its own VCN).
     - The ``core_recovery`` row of ``signoff/bias_core.toml`` (``benches/core_recovery.sp``, extracted core,
       four corners, 0 and 70 C, within 5 %), ``core_startup`` at four corners and the ``kick_on_sense_node``
       fault. The mismatch bench solves an operating point again only for res_xhigh_po's false solution
       (G3), and the record of ``make mismatch-corners`` lists every sample that failed.
   * - F1
     - At fs, 1.62 V, 70 C the comparator tripped below VREF by an offset that moved with the threshold, so the
       threshold reading was 52 mV off and the supply shift 1.73 C.
     - high
     - The cause was the ramp input XPA in triode with fast PMOS and slow NMOS, not only the flavour
       difference. The load and XN2 are identical lvt units, so X balances at XA with about 0.15 V for XPA.
       fs_low is a locked corner of both configurations.
     - The ``comparator_offset`` row (``benches/osc_trip.py``, trip less VREF within 2 mV at four corners,
       0 and 70 C, nominal and +-40 mV) and every row at fs_low, the supply shift among them (met in the run
       that the README names).
   * - D1
     - mirror_bank, relax_osc and out_buffer have no layout, so the monitor's rows, the supply current among
       them, run on their schematics.
     - high
     - Each block drawn by its own script with a configuration of kind analog and its locked row.
     - ``signoff/mirror_bank.toml``, ``signoff/relax_osc.toml`` and ``signoff/out_buffer.toml`` (DRC, LVS and
       the copy_supply, osc_supply and buffer_current rows on each extraction), every row of
       ``signoff/mobilitysense.toml`` on the four extractions, and ``tests/test_floorplan.py``, which holds the
       top's wire loads to the floorplan of ``doc/floorplan.md``. The ``crossed_input_pair`` fault must fail
       the oscillator's LVS.
   * - R1
     - CI with a fourth corner would not fit 30 minutes on 8 cores.
     - high
     - A budget from each run's CPU time (``doc/ci_budget.md``). The trim bench stops each run from the
       frequency of the run before it, about 11 % less CPU.
     - The wall time that ``.ci/run`` prints, and the README's budget.
   * - R2
     - The first diagnosis of F1 (the two NMOS flavours) did not explain an offset growing from 8 to 66 mV
       with a shift that moves both flavours alike, and its sizing rule needed a width below the kit's least.
     - high
     - The oscillator was swept alone at fs, 1.62 V, 70 C with each device's saturation margin, which showed
       XPA in triode. XN2 and the load are one lvt unit size.
     - ``benches/osc_trip.py`` prints X, XA, NBC, TAIL and every margin, recorded in
       ``doc/design_failures.md``. The ``comparator_offset`` row.
   * - R3
     - A weaker XN2 would lose to the release device XPR with a trip at RB low, which brings back the lock-up
       with EN high through the supply ramp.
     - high
     - XN2 stays lvt at the load's current density and sinks 12.4 uA against XPR's 3.3 uA at ss, 0 C, 1.62 V,
       +40 mV.
     - The ``powerup_running`` row at four corners.
   * - R4
     - The per-block supply shares used the wrong slope, and the buffer's share left out the resets.
     - medium
     - Shares of 0.5 %, 0.15 % and 0.16 % of f_P, and 24 nA for a buffer, in the locked limits files.
     - The ``osc_supply``, ``copy_supply`` and ``buffer_current`` rows. The drawn buffer drew 25.4 nA with its
       starved pull-up on for the whole pulse, and meets its row with the pull-up switched off by IN
       (``doc/design_failures.md`` section 7).
   * - R5
     - The start-up margin was set at ss_cold, while the threshold reference's current is lowest with fast
       NMOS at 70 C and -40 mV, and a pull-up set by an NMOS threshold moves with the shift.
     - medium
     - Each sense copy is sized at its reference's lowest current (PTAT 6.3 nA at 18.8 nA, threshold 5.7 nA
       at 19 nA), and both pull-ups are PMOS.
     - ``core_recovery`` prints each pull-up's and kick's current at every corner, and the trim bench prints
       both kick gates' voltages in its +-40 mV runs.

5. Findings on the sensing start-up, the repaired comparator and the fs_low corner
-------------------------------------------------------------------------------

The state with every binding row but the model's agreement met at four corners on the extracted core was
reviewed device by device, its benches rerun at single points and the failing row traced to its waveform. The
table below lists the findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - G1
     - In the model bench's transistor read at tt, 35 C the PTAT latch node Y fell from 1.80 to 0.44 V within
       one 5.7 ns step with no trip at X, the 20-period window held a 4.5 us period, and the read was 40.41 C
       against the model's 34.94 C.
     - high
     - Gear integration in every transient of the monitor, which ran the same deck without a jump at 25, 50 and
       100 ns, except the powerup bench, which runs the trapezoidal rule at trtol = 1 because gear at 50 ns held
       the latch on its unstable balance after power-up. Every measurement of periods checks each period of its
       window against the median of up to five either side and fails beyond 2 %, and the one-trip transients
       fail on a buffer edge before the trip or on a second one.
     - ``model_agreement`` at 0, 35 and 70 C, the ``vref_from_core`` fault and ``powerup_running`` at four
       corners. ``tests/test_waveform.py``
       (clean record, slow drift, extra edge, missing edge, 2 % either way), ``tests/test_osc_post.py``,
       ``tests/test_mismatch.py::test_single_trip_fails_on_a_missing_second_or_early_edge``. The trim,
       model, mismatch and conversion benches and the oscillator bench use the check. The cause and the runs
       are in ``doc/design_failures.md``.
   * - G2
     - ``model_agreement``, met at the landing before, read 5.47 C and was moved into ``signoff/pending`` with
       the fault aimed at it, so CI passed with a binding row missed.
     - high
     - A row that was met and now fails is traced and repaired, never listed as pending.
     - ``signoff/pending`` holds no locked row, and both configurations end SIGNOFF PASS in the run that the
       README names.
   * - G3
     - The mismatch bench solved every rejected operating point again with its clamps moved a few uV, and took
       whatever it found, so a real second state of a mismatched circuit would pass unseen.
     - medium
     - A rejected solution is solved again only when a res_xhigh_po node lies more than 50 mV outside the rails.
       Any other rejected solution fails the sample, which stays in the record.
     - Every rejected solution is printed as ``op_rejected`` with its rail figure and supply current, and
       ``tests/test_mismatch.py`` covers the retry rule on the deck, in ngspice and on log text. The record of
       ``make mismatch-corners`` in ``doc/records/mismatch_corners.csv`` and ``doc/crossings.md``.
       The trim bench applies the same rule to its shifted operating point, with the supply moved a few uV
       (``tests/test_trim_bench.py``), after that point fell into the false solution at ff_hot, 70 C.
   * - G4
     - CI took 1772 s on 8 cores and both configurations 14,259 s of CPU, about two hours on a 2-core machine.
     - high
     - Each trim and model run ends once both oscillators have 20 periods after a 30 us settling time, and the
       trim rows run at a 50 ns step, chosen from a comparison of trimmed figures at 25 and 50 ns.
     - ``.ci/run`` prints the CPU time of the whole run beside its wall time, and ``doc/ci_budget.md`` holds
       the comparison and the budget.
       The clean-clone CI of 1b4cb17 printed 37911 s of CPU, so ``ci_cpu_time`` stays in ``signoff/pending``.
   * - G5
     - The F1 row said that the supply shift at fs_low was 1.79 C and pending, while the landed run read 0.68 C
       at worst.
     - low
     - The F1 row follows the last run.
     - This table.

6. Findings on the modes plan
-----------------------------

The plan of a MODE input, a PMOS threshold reference and a leakage-replica retention channel was reviewed
against the built reference and logic before any of it was designed. The table below lists the findings in the
same form. Covers that belong to parts not built yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - H1
     - A follower whose drain sits at the sense device's gate is regenerative, latches with its drain at VDDA
       and sets I_VP by the supply, 33 to 43 nA, so the reading does not see a PFET shift.
     - high
     - vthp_ref's sense current and a copy of the resistor's current meet at a node H that drives the NMOS
       sink under R_VP, which is negative feedback (``cells/vthp_ref.spice``).
     - ``benches/vthp_loop.sp`` (return ratio and phase margin), ``benches/vthp_startup.sp`` and
       ``benches/vthp_recovery.sp`` in transient at every corner, 0 and 70 C, on the schematic (``make
       blocks``, datasheet section 1.1). They are not yet rows of the sign-off, because vthp_ref is not drawn.
   * - H2
     - Disabling vth_ref in PMOS mode removes the PTAT start-up's pull-up, and vth_ref's restart takes longer
       than the warm-up.
     - high
     - vth_ref runs in every mode, and only the mirror bank's selection changes with MODE_P.
     - Not built. The core recovery bench in PMOS mode and an NMOS-mode conversion after a PMOS-mode one need
       vthp_ref in bias_core and MODE_P in the analog top (``signoff/pending``).
   * - H3
     - One retention discharge does not fit the 2^N window, and waiting for the trip leaves done hanging.
     - high
     - The retention mode gets its own sequence when it is built. Until then MODE = 2 runs the NMOS channel.
     - The logic bench checks that MODE = 2 and 3 act as 0 (``tests/rtl/tb_logic.sv``). The retention sequence
       is covered when that channel is built (``signoff/pending``).
   * - H4
     - A temperature error moves the PMOS reading by dT (V_SG,P / T + abs(dV_SG,P / dT)), about 1.8 times the
       NMOS reading's sensitivity.
     - medium
     - The decoded temperature in the PMOS-mode shift runs is held within +-1.0 C. The DC reference bench
       reads dV_SG,P / dT = -2.03 mV/K at every corner, steeper than the plan's 1.5 mV/K, so the sensitivity
       is 5.8 mV/K rather than 5.3 mV/K and 1.0 C costs 5.8 mV of the 10 mV limit.
     - ``tests/test_decoder.py`` checks the decoder's response to a temperature error against the expression,
       and ``benches/refs_p_dc.sp`` gives the slope (datasheet section 6). ``benches/pmos_rows.py`` prints the
       decoded temperature beside each PMOS reading outside CI (datasheet section 1.1). The row is not in the
       sign-off yet.
   * - H5
     - The CPU budget does not hold the mode rows.
     - medium
     - The mode rows are cheap benches, and the budget is shown in a CI log first.
     - ``.ci/run`` prints the CPU time, which misses 9000 s before the modes land (``ci_cpu_time`` in
       ``signoff/pending``). Drawn into bias_core, vthp_ref's 75 resistor units would make each time point of
       the monitor about 1.8 times as costly (``doc/ci_budget.md`` section 6).
   * - H6
     - vthp_ref's IBVP swings between near zero and microamperes after EN_P rises at tt, 70 C and ff_hot, 0 C;
       the block benches' 1 us step cap hides it.
     - high
     - Not found yet.
     - Open: vthp_ref_rows in ``signoff/pending``, datasheet section 1.1.
