// ==============================================================================
// tb_ctrl.sv  self-checking testbench of the conversion control
// ==============================================================================

`timescale 1ns / 1ps

module tb_ctrl;

    // ==========================================================================
    // Stimulus and device
    // ==========================================================================

    localparam realtime CLOCK_PERIOD = 1.0e9 / 32768.0;
    localparam realtime FAST_PERIOD  = 1.0e9 / 93.0e3;
    localparam realtime SLOW_PERIOD  = 1.0e9 / 71.0e3;
    localparam realtime OVER_PERIOD  = 1.0e9 / 300.0e3;
    localparam int      DONE_TIMEOUT = 1200;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic [3:0]  n;
    logic [1:0]  mode  = 2'd0;
    logic        osc_p = 1'b0;
    logic        osc_v = 1'b0;
    logic        en;
    logic        mode_p;
    logic [11:0] temp_code;
    logic [11:0] vth_code;
    logic [1:0]  mode_out;
    logic        done;

    realtime period_p = FAST_PERIOD;
    realtime period_v = SLOW_PERIOD;
    logic    run_p    = 1'b1;
    logic    run_v    = 1'b1;

    mobilitysense_ctrl dut (.*);

    always #(CLOCK_PERIOD / 2.0) clk = !clk;

    // Odd start offsets keep the oscillators out of phase with the clock
    initial begin
        #(1234.567);
        forever begin
            wait (run_p);
            #(period_p / 2.0) osc_p = 1'b1;
            #(period_p / 2.0) osc_p = 1'b0;
        end
    end

    initial begin
        #(4321.987);
        forever begin
            wait (run_v);
            #(period_v / 2.0) osc_v = 1'b1;
            #(period_v / 2.0) osc_v = 1'b0;
        end
    end

    // ==========================================================================
    // Checks
    // ==========================================================================

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns: %s", $realtime, what);
        end
    endtask

    // Cycle counter and done width, sampled away from the active edge
    int cycle = 0;
    int done_run = 0;
    int done_wide = 0;
    int en_cycle = -1;
    int pmos_cycles = 0;

    always @(negedge clk) begin
        cycle++;
        if (en === 1'b1 && en_cycle < 0) en_cycle = cycle;
        if (mode_p !== 1'b0) pmos_cycles++;
        if (done === 1'b1) begin
            done_run++;
            if (done_run > 1) done_wide++;
        end else begin
            done_run = 0;
        end
    end

    task automatic wait_done(output int at_cycle);
        int waited;
        waited = 0;
        @(negedge clk);
        while (done !== 1'b1 && waited < DONE_TIMEOUT * 2) begin
            @(negedge clk);
            waited++;
        end
        check(done === 1'b1, "done within the time-out");
        at_cycle = cycle;
    endtask

    function automatic real expected_code(input int exponent, input realtime period);
        real edges;
        edges = (2.0 ** exponent) * CLOCK_PERIOD / period;
        return exponent >= 10 ? edges / 2.0 : edges;
    endfunction

    task automatic check_code(input string name, input logic [11:0] code, input int exponent,
                              input logic running, input realtime period, input bit saturates);
        real expect_value;
        if (!running) begin
            check(code === 12'd0, $sformatf("%s reads %0d from a stopped oscillator", name, code));
        end else if (saturates) begin
            check(code === 12'hfff, $sformatf("%s reads %0d, saturation expected", name, code));
        end else begin
            expect_value = expected_code(exponent, period);
            check(!$isunknown(code) && code >= expect_value - 1.0 && code <= expect_value + 1.0,
                  $sformatf("%s reads %0d, %.2f expected at N = %0d", name, code, expect_value, exponent));
        end
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    // One row a conversion, in order
    int      plan_exponent [7] = '{4, 4, 10, 10, 4, 4, 10};
    realtime plan_period_p [7] = '{FAST_PERIOD, SLOW_PERIOD, FAST_PERIOD, SLOW_PERIOD,
                                   FAST_PERIOD, SLOW_PERIOD, OVER_PERIOD};
    realtime plan_period_v [7] = '{SLOW_PERIOD, FAST_PERIOD, SLOW_PERIOD, FAST_PERIOD,
                                   SLOW_PERIOD, FAST_PERIOD, FAST_PERIOD};
    logic    plan_run_p    [7] = '{1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1, 1'b1};
    logic    plan_run_v    [7] = '{1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1};
    bit      plan_saturate [7] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1};

    int done_cycle;
    int last_done;
    int quiet;

    initial begin
        // Reset
        rst_n = 1'b0;
        start = 1'b0;
        n     = 4'd4;
        repeat (3) @(negedge clk);
        check(!$isunknown({en, mode_p, temp_code, vth_code, mode_out, done}), "outputs known in reset");
        check(en === 1'b0 && done === 1'b0, "en and done low in reset");

        #(CLOCK_PERIOD * 0.3) rst_n = 1'b1;
        repeat (6) @(negedge clk);
        check(!$isunknown({en, mode_p, temp_code, vth_code, mode_out, done}), "outputs known after reset");
        check(en === 1'b0 && temp_code === 12'd0 && vth_code === 12'd0, "idle after reset");

        // Back-to-back conversions
        start = 1'b1;
        repeat (3) @(negedge clk);
        check(en === 1'b1, "en raised within two cycles of start");

        for (int i = 0; i < 7; i++) begin
            if (i == 6) start = 1'b0;
            wait_done(done_cycle);
            if (i == 0)
                check(done_cycle - en_cycle == 16 + (1 << plan_exponent[i]),
                      $sformatf("first done %0d cycles after en", done_cycle - en_cycle));
            else
                check(done_cycle - last_done == 5 + (1 << plan_exponent[i]),
                      $sformatf("done %0d cycles after the last one", done_cycle - last_done));
            last_done = done_cycle;
            $display("conversion %0d: N = %0d, temp_code = %0d, vth_code = %0d",
                     i + 1, plan_exponent[i], temp_code, vth_code);

            check_code("temp_code", temp_code, plan_exponent[i], plan_run_p[i], plan_period_p[i], plan_saturate[i]);
            check_code("vth_code",  vth_code,  plan_exponent[i], plan_run_v[i], plan_period_v[i], 1'b0);
            check(mode_out === 2'd0, $sformatf("mode_out %b in NMOS mode", mode_out));

            if (i < 6) begin
                check(en === 1'b1, "en held between conversions");
                n        = 4'(plan_exponent[i + 1]);
                period_p = plan_period_p[i + 1];
                period_v = plan_period_v[i + 1];
                run_p    = plan_run_p[i + 1];
                run_v    = plan_run_v[i + 1];
            end
        end

        // Stop
        check(en === 1'b0, "en low with the last done after start fell");
        quiet = 0;
        repeat (40) begin
            @(negedge clk);
            if (done !== 1'b0 || en !== 1'b0) quiet++;
        end
        check(quiet == 0, "no conversion while start is low");
        check(done_wide == 0, "done one cycle wide");
        check(pmos_cycles == 0, $sformatf("mode_p high for %0d cycles in NMOS mode", pmos_cycles));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "conversion control checks failed");
        $finish(0);
    end

endmodule
