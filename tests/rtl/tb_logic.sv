// ==============================================================================
// tb_logic.sv  conversion control against the model's rates
// ==============================================================================

`timescale 1ns / 1ps

module tb_logic;

    // ==========================================================================
    // Stimulus and device
    // ==========================================================================

    localparam realtime CLOCK_PERIOD = 1.0e9 / 32768.0;
    localparam int      N_MIN        = 4;
    localparam int      N_MAX        = 10;
    localparam int      CODE_FULL    = 4095;
    localparam int      DONE_TIMEOUT = 1200;
    localparam int      IDLE_CYCLES  = 64;
    localparam int      FIELDS       = 13;
    localparam int      LINE_CHARS   = 256;
    localparam int      WARMUP       = 12;
    localparam int      CAPTURE      = 4;
    localparam int      RESTART      = 1;
    localparam int      MODE_PMOS    = 1;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  n     = 4'd4;
    logic [1:0]  mode  = 2'd0;
    logic        osc_p = 1'b0;
    logic        osc_v = 1'b0;
    logic        en;
    logic        mode_p;
    logic [11:0] temp_code;
    logic [11:0] vth_code;
    logic [1:0]  mode_out;
    logic        done;

    mobilitysense_ctrl dut (.*);

    always #(CLOCK_PERIOD / 2.0) clk = !clk;

    // Oscillators. A retune drops the pending edge and restarts the wave after
    // the row's phase, so that every conversion meets the clock at a new phase.
    realtime period_p = 0.0;
    realtime period_v = 0.0;
    realtime phase_p  = 0.0;
    realtime phase_v  = 0.0;
    logic    run_p    = 1'b0;
    logic    run_v    = 1'b0;
    event    retune_p;
    event    retune_v;

    initial forever begin
        fork
            begin
                wait (run_p);
                #(phase_p);
                forever begin
                    osc_p = !osc_p;
                    #(period_p / 2.0);
                end
            end
            @(retune_p);
        join_any
        disable fork;
    end

    initial forever begin
        fork
            begin
                wait (run_v);
                #(phase_v);
                forever begin
                    osc_v = !osc_v;
                    #(period_v / 2.0);
                end
            end
            @(retune_v);
        join_any
        disable fork;
    end

    // ==========================================================================
    // Stimulus rows
    // ==========================================================================

    int    stimulus;
    int    line_number = 0;
    string label       = "none";
    int    row_n;
    int    row_run_p;
    int    row_run_v;
    real   row_period_p;
    real   row_period_v;
    real   row_phase_p;
    real   row_phase_v;
    int    code_p;
    int    code_v;
    int    row_drop;
    int    row_mode;
    int    row_mode_out;
    int    exponent;

    task automatic next_row(output bit found);
        logic [8*LINE_CHARS-1:0] line;
        int                      fields;
        found = 1'b0;
        while (!found && $fgets(line, stimulus) > 0) begin
            line_number++;
            fields = $sscanf(line, "%s %d %d %d %f %f %f %f %d %d %d %d %d", label, row_n, row_run_p, row_run_v,
                             row_period_p, row_period_v, row_phase_p, row_phase_v, code_p, code_v, row_drop,
                             row_mode, row_mode_out);
            if (fields > 0 && label[0] != "#") begin
                if (fields != FIELDS)
                    $fatal(1, "stimulus line %0d has %0d of %0d fields: %s", line_number, fields, FIELDS, line);
                found = 1'b1;
            end
        end
    endtask

    task automatic apply_row();
        n        = 4'(row_n);
        exponent = row_n < N_MIN ? N_MIN : row_n > N_MAX ? N_MAX : row_n;
        period_p = row_period_p;
        period_v = row_period_v;
        phase_p  = row_phase_p;
        phase_v  = row_phase_v;
        run_p    = row_run_p != 0;
        run_v    = row_run_v != 0;
        -> retune_p;
        -> retune_v;
    endtask

    // MODE must be set during the conversion before its own, so the modes of
    // every row are read ahead in a first pass.
    int modes [$];

    task automatic read_modes();
        bit found;
        next_row(found);
        while (found) begin
            modes.push_back(row_mode);
            next_row(found);
        end
        if ($rewind(stimulus) != 0) $fatal(1, "can't rewind the stimulus");
        line_number = 0;
    endtask

    // ==========================================================================
    // Checks
    // ==========================================================================

    int rows         = 0;
    int conversions  = 0;
    int checks       = 0;
    int failures     = 0;
    int mode_changes = 0;
    bit covered [16];

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL tb_logic at %.3f us, row %0d (%s, n %0d): %s",
                     $realtime / 1000.0, rows, label, row_n, what);
        end
    endtask

    task automatic check_code(input string name, input logic [11:0] code, input int running, input int expected);
        if (running == 0)
            check(code === 12'd0, $sformatf("%s reads %0d from a stopped oscillator", name, code));
        else if (expected >= CODE_FULL)
            check(code === 12'(CODE_FULL), $sformatf("%s reads %0d, saturated at %0d expected", name, code, CODE_FULL));
        else
            check(!$isunknown(code) && int'(code) >= expected - 1 && int'(code) <= expected + 1,
                  $sformatf("%s reads %0d, %0d expected at N %0d", name, code, expected, exponent));
    endtask

    // Done width, sampled away from the active edge
    int done_run = 0;

    always @(negedge clk) begin
        if (done === 1'b1) begin
            done_run++;
            if (done_run == 2) check(1'b0, "done high for more than one cycle");
        end else begin
            done_run = 0;
        end
    end

    // Cycle count and the run of cycles with mode_p unchanged. Both are taken
    // at the active edge, which still reads the values of the cycle before.
    int   cycle         = 0;
    int   mode_p_steady = 0;
    logic mode_p_last   = 1'b0;

    always @(posedge clk) begin
        cycle++;
        if (mode_p === mode_p_last) mode_p_steady++;
        else mode_p_steady = 1;
        mode_p_last = mode_p;
    end

    // One conversion. Half a window after it begins, start falls for a row
    // that drops, or MODE takes the next row's value with start held high.
    // mode_out loads with the codes a cycle ahead of done, so a change seen
    // in the last cycle before done is not counted.
    bit         from_idle = 1'b1;
    int         last_done = 0;
    int         last_mode = 0;
    logic [1:0] reported  = 2'd0;

    task automatic convert(input int next_mode, output bit arrived);
        int   waited;
        int   en_cycle;
        int   wrong_mode_p;
        int   wrong_mode_out;
        bit   moved;
        bit   pmos_mode;
        int   expected;

        pmos_mode      = row_mode_out == MODE_PMOS;
        waited         = 0;
        en_cycle       = -1;
        wrong_mode_p   = 0;
        wrong_mode_out = 0;
        moved          = 1'b0;

        @(negedge clk);
        while (done !== 1'b1 && waited < DONE_TIMEOUT) begin
            waited++;
            if (moved) wrong_mode_out++;
            moved = mode_out !== reported;
            if (en === 1'b1 && en_cycle < 0) en_cycle = cycle;
            if (mode_p !== (en === 1'b1 && pmos_mode)) wrong_mode_p++;
            if (waited == 1 << (exponent - 1)) begin
                if (row_drop != 0) start = 1'b0;
                else mode = 2'(next_mode);
            end
            @(negedge clk);
        end
        arrived = done === 1'b1;
        check(arrived, $sformatf("no done within %0d cycles", DONE_TIMEOUT));

        check(wrong_mode_p == 0, $sformatf("mode_p differs from a %0s conversion in %0d cycles",
                                           pmos_mode ? "PMOS" : "NMOS", wrong_mode_p));
        check(wrong_mode_out == 0, $sformatf("mode_out left %0d before done in %0d cycles",
                                             reported, wrong_mode_out));
        if (!arrived) return;

        // Timing. A new mode, or a start from idle, costs the full warm-up.
        if (from_idle) begin
            expected = WARMUP + (1 << exponent) + CAPTURE;
            check(en_cycle >= 0 && cycle - en_cycle == expected,
                  $sformatf("done %0d cycles after en, %0d expected", cycle - en_cycle, expected));
        end else begin
            expected = (row_mode_out != last_mode ? WARMUP : RESTART) + (1 << exponent) + CAPTURE;
            check(cycle - last_done == expected,
                  $sformatf("done %0d cycles after the last one, %0d expected (mode %0d after %0d)",
                            cycle - last_done, expected, row_mode_out, last_mode));
        end
        check(mode_p_steady >= WARMUP + (1 << exponent) + CAPTURE,
              $sformatf("mode_p steady for only %0d cycles before done", mode_p_steady));

        // Mode reported with the codes, and mode_p of the conversion that follows
        check(mode_out === 2'(row_mode_out),
              $sformatf("mode_out reads %b, %0d expected for MODE %0d", mode_out, row_mode_out, row_mode));
        check(mode_p === (start === 1'b1 && next_mode == MODE_PMOS),
              $sformatf("mode_p %b at done with start %b and MODE %0d next", mode_p, start, next_mode));
        if (row_mode_out != last_mode) mode_changes++;
        reported  = 2'(row_mode_out);
        last_mode = row_mode_out;
        last_done = cycle;
        from_idle = start !== 1'b1;
    endtask

    task automatic check_stop();
        int busy;
        int moved;
        @(negedge clk);
        check(en === 1'b0, "en still high a cycle after the last done");
        busy  = 0;
        moved = 0;
        repeat (IDLE_CYCLES) begin
            @(negedge clk);
            if (en !== 1'b0 || done !== 1'b0 || mode_p !== 1'b0) busy++;
            if (mode_out !== reported) moved++;
        end
        check(busy == 0, $sformatf("en, mode_p or done high in %0d of %0d cycles with start low", busy, IDLE_CYCLES));
        check(moved == 0, $sformatf("mode_out not held in %0d of %0d idle cycles", moved, IDLE_CYCLES));
    endtask

    // A conversion that never ends leaves the control in an unknown state, so
    // the bench resets it and starts the next sequence afresh.
    task automatic recover();
        start = 1'b0;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        from_idle = 1'b1;
        reported  = 2'd0;
        last_mode = 0;
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    string path;
    bit    found;
    bit    arrived;
    int    n_values;
    int    next_mode;

    initial begin
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE given");
        stimulus = $fopen(path, "r");
        if (stimulus == 0) $fatal(1, "can't open the stimulus %s", path);
        read_modes();

        // Reset
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // Conversions. A row that follows a done is applied on the next falling
        // edge, ahead of the edge that opens the next window.
        next_row(found);
        while (found) begin
            rows++;
            apply_row();
            next_mode = rows < modes.size() ? modes[rows] : row_mode;
            if (start !== 1'b1) begin
                mode = 2'(row_mode);
                repeat (2) @(negedge clk);
                start = 1'b1;
            end

            convert(next_mode, arrived);
            if (arrived) begin
                conversions++;
                covered[exponent] = 1'b1;
                check_code("temp_code", temp_code, row_run_p, code_p);
                check_code("vth_code",  vth_code,  row_run_v, code_v);
                if (row_drop != 0) check_stop();
                else check(en === 1'b1, "en low between conversions with start high");
            end else begin
                recover();
            end

            next_row(found);
        end

        // A file that ends with start high
        if (start === 1'b1) begin
            start    = 1'b0;
            row_drop = 1;
            convert(row_mode, arrived);
            check_stop();
        end

        n_values = 0;
        for (int value = N_MIN; value <= N_MAX; value++)
            if (covered[value]) n_values++;

        $display({"tb_logic: rows = %0d, conversions = %0d, checks = %0d, failures = %0d, n_values_checked = %0d, ",
                  "mode_changes = %0d"}, rows, conversions, checks, failures, n_values, mode_changes);
        $finish(0);
    end

endmodule
