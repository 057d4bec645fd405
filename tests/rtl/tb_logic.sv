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
    localparam int      FIELDS       = 11;
    localparam int      LINE_CHARS   = 256;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  n     = 4'd4;
    logic        osc_p = 1'b0;
    logic        osc_v = 1'b0;
    logic        en;
    logic [11:0] temp_code;
    logic [11:0] vth_code;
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
    int    exponent;

    task automatic next_row(output bit found);
        logic [8*LINE_CHARS-1:0] line;
        int                      fields;
        found = 1'b0;
        while (!found && $fgets(line, stimulus) > 0) begin
            line_number++;
            fields = $sscanf(line, "%s %d %d %d %f %f %f %f %d %d %d", label, row_n, row_run_p, row_run_v,
                             row_period_p, row_period_v, row_phase_p, row_phase_v, code_p, code_v, row_drop);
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

    // ==========================================================================
    // Checks
    // ==========================================================================

    int rows        = 0;
    int conversions = 0;
    int checks      = 0;
    int failures    = 0;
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

    task automatic wait_done(output bit arrived);
        int waited;
        waited = 0;
        @(negedge clk);
        while (done !== 1'b1 && waited < DONE_TIMEOUT) begin
            @(negedge clk);
            waited++;
        end
        arrived = done === 1'b1;
        check(arrived, $sformatf("no done within %0d cycles", DONE_TIMEOUT));
    endtask

    task automatic check_stop();
        int busy;
        @(negedge clk);
        check(en === 1'b0, "en still high a cycle after the last done");
        busy = 0;
        repeat (IDLE_CYCLES) begin
            @(negedge clk);
            if (en !== 1'b0 || done !== 1'b0) busy++;
        end
        check(busy == 0, $sformatf("en or done high in %0d of %0d cycles with start low", busy, IDLE_CYCLES));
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
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    string path;
    bit    found;
    bit    arrived;
    int    n_values;

    initial begin
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE given");
        stimulus = $fopen(path, "r");
        if (stimulus == 0) $fatal(1, "can't open the stimulus %s", path);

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
            if (start !== 1'b1) begin
                repeat (2) @(negedge clk);
                start = 1'b1;
            end

            // Half a window after the previous done is mid-window when this
            // conversion follows another one.
            if (row_drop != 0) begin
                repeat (1 << (exponent - 1)) @(negedge clk);
                start = 1'b0;
            end

            wait_done(arrived);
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
            start = 1'b0;
            wait_done(arrived);
            check_stop();
        end

        n_values = 0;
        for (int value = N_MIN; value <= N_MAX; value++)
            if (covered[value]) n_values++;

        $display("tb_logic: rows = %0d, conversions = %0d, checks = %0d, failures = %0d, n_values_checked = %0d",
                 rows, conversions, checks, failures, n_values);
        $finish(0);
    end

endmodule
