// ==============================================================================
// tb_reset.sv  known outputs from power-up and reset
// ==============================================================================

`timescale 1ns / 1ps

module tb_reset;

    // ==========================================================================
    // Stimulus and devices
    // ==========================================================================

    localparam realtime CLOCK_PERIOD = 1.0e9 / 32768.0;
    localparam realtime SETTLE       = 0.001;
    localparam int      N_MIN        = 4;
    localparam int      N_MAX        = 10;
    localparam int      DEVICES      = 3;
    localparam int      DONE_TIMEOUT = 1200;
    localparam int      FIELDS       = 13;
    localparam int      LINE_CHARS   = 256;
    localparam int      LISTED       = 20;
    localparam int      MODE_PMOS    = 1;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [3:0] n = 4'd4;
    logic [1:0] mode = 2'd0;
    logic osc_p = 1'b0;
    logic osc_v = 1'b0;

    logic [DEVICES-1:0]       en;
    logic [DEVICES-1:0]       mode_p;
    logic [DEVICES-1:0][11:0] temp_code;
    logic [DEVICES-1:0][11:0] vth_code;
    logic [DEVICES-1:0][1:0]  mode_out;
    logic [DEVICES-1:0]       done;

    // Devices: both oscillators, osc_v held low, osc_p held high
    mobilitysense_ctrl both (
        .clk, .rst_n, .start, .n, .mode, .osc_p, .osc_v,
        .en (en[0]), .mode_p (mode_p[0]), .temp_code (temp_code[0]), .vth_code (vth_code[0]),
        .mode_out (mode_out[0]), .done (done[0])
    );

    mobilitysense_ctrl stopped_v (
        .clk, .rst_n, .start, .n, .mode, .osc_p, .osc_v (1'b0),
        .en (en[1]), .mode_p (mode_p[1]), .temp_code (temp_code[1]), .vth_code (vth_code[1]),
        .mode_out (mode_out[1]), .done (done[1])
    );

    mobilitysense_ctrl stopped_p (
        .clk, .rst_n, .start, .n, .mode, .osc_p (1'b1), .osc_v,
        .en (en[2]), .mode_p (mode_p[2]), .temp_code (temp_code[2]), .vth_code (vth_code[2]),
        .mode_out (mode_out[2]), .done (done[2])
    );

    function automatic string device_name(input int device);
        return device == 0 ? "both" : device == 1 ? "stopped_v" : "stopped_p";
    endfunction

    always #(CLOCK_PERIOD / 2.0) clk = !clk;

    // Odd start offsets keep the oscillators out of phase with the clock
    realtime period_p = 1.0e4;
    realtime period_v = 1.0e4;

    initial begin
        #(1234.567);
        forever #(period_p / 2.0) osc_p = !osc_p;
    end

    initial begin
        #(4321.987);
        forever #(period_v / 2.0) osc_v = !osc_v;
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

    task automatic next_row();
        logic [8*LINE_CHARS-1:0] line;
        int                      fields;
        bit                      found;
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
        if (!found) $fatal(1, "stimulus ends before line %0d", line_number + 1);
        if (row_run_p == 0 || row_run_v == 0) $fatal(1, "stimulus line %0d stops an oscillator", line_number);
    endtask

    // Rates and MODE change only with the devices idle, well ahead of the next window
    task automatic apply_row();
        n        = 4'(row_n);
        mode     = 2'(row_mode);
        exponent = row_n < N_MIN ? N_MIN : row_n > N_MAX ? N_MAX : row_n;
        period_p = row_period_p;
        period_v = row_period_v;
    endtask

    // ==========================================================================
    // Checks
    // ==========================================================================

    int checks          = 0;
    int failures        = 0;
    int samples         = 0;
    int unknown_outputs = 0;
    bit armed           = 1'b0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL tb_reset at %.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    task automatic note_unknown(input int device, input string name);
        unknown_outputs++;
        if (unknown_outputs <= LISTED)
            $display("FAIL tb_reset at %.3f us: %s of %s is unknown", $realtime / 1000.0, name, device_name(device));
        if (unknown_outputs == LISTED + 1)
            $display("FAIL tb_reset: further unknown outputs not listed");
    endtask

    task automatic observe();
        samples++;
        for (int device = 0; device < DEVICES; device++) begin
            if ($isunknown(en[device]))        note_unknown(device, "en");
            if ($isunknown(mode_p[device]))    note_unknown(device, "mode_p");
            if ($isunknown(temp_code[device])) note_unknown(device, "temp_code");
            if ($isunknown(vth_code[device]))  note_unknown(device, "vth_code");
            if ($isunknown(mode_out[device]))  note_unknown(device, "mode_out");
            if ($isunknown(done[device]))      note_unknown(device, "done");
        end
    endtask

    // Sampled just after every clock edge and at every output change
    always @(clk) begin
        if (armed) begin
            #(SETTLE);
            observe();
        end
    end

    always @(en or mode_p or temp_code or vth_code or mode_out or done) begin
        if (armed) observe();
    end

    task automatic check_idle(input string when);
        check(en === '0 && mode_p === '0 && done === '0,
              $sformatf("en %b, mode_p %b and done %b %s", en, mode_p, done, when));
    endtask

    task automatic check_running(input string when);
        logic [DEVICES-1:0] expected;
        expected = row_mode_out == MODE_PMOS ? '1 : '0;
        check(en === '1 && mode_p === expected,
              $sformatf("en %b and mode_p %b %s, MODE %0d", en, mode_p, when, row_mode));
    endtask

    task automatic wait_done(output bit arrived);
        int waited;
        waited = 0;
        @(negedge clk);
        while (done[0] !== 1'b1 && waited < DONE_TIMEOUT) begin
            @(negedge clk);
            waited++;
        end
        arrived = done[0] === 1'b1;
        check(arrived, $sformatf("no done within %0d cycles", DONE_TIMEOUT));
        check(done === '1, $sformatf("done %b, all three devices expected together", done));
    endtask

    task automatic check_code(input string name, input logic [11:0] code, input int expected);
        check(!$isunknown(code) && int'(code) >= expected - 1 && int'(code) <= expected + 1,
              $sformatf("%s reads %0d, %0d expected at N %0d (%s)", name, code, expected, exponent, label));
    endtask

    task automatic check_codes();
        check_code("temp_code of both",      temp_code[0], code_p);
        check_code("vth_code of both",       vth_code[0],  code_v);
        check_code("temp_code of stopped_v", temp_code[1], code_p);
        check(vth_code[1] === 12'd0, $sformatf("vth_code of stopped_v reads %0d from a stopped oscillator", vth_code[1]));
        check(temp_code[2] === 12'd0, $sformatf("temp_code of stopped_p reads %0d from a stopped oscillator", temp_code[2]));
        check_code("vth_code of stopped_p",  vth_code[2],  code_v);
        for (int device = 0; device < DEVICES; device++)
            check(mode_out[device] === 2'(row_mode_out), $sformatf("mode_out of %s reads %b, %0d expected",
                                                                   device_name(device), mode_out[device], row_mode_out));
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    string path;
    bit    arrived;

    initial begin
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE given");
        stimulus = $fopen(path, "r");
        if (stimulus == 0) $fatal(1, "can't open the stimulus %s", path);

        // Power-up with every register unknown, then reset off the clock edges.
        // Checks start one step after the assertion, once the asynchronous
        // clears have settled in zero time.
        next_row();
        apply_row();
        #(3.37 * CLOCK_PERIOD);
        rst_n = 1'b0;
        #(SETTLE);
        armed = 1'b1;
        observe();
        check_idle("in reset from power-up");

        #(4.41 * CLOCK_PERIOD);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_idle("after reset from power-up");

        // First conversion
        start = 1'b1;
        repeat (2) @(negedge clk);
        check_running("a cycle after start");
        start = 1'b0;
        wait_done(arrived);
        if (arrived) check_codes();
        repeat (8) @(negedge clk);
        check_idle("after the first conversion");

        // Reset in the middle of a conversion, with start held high through it
        next_row();
        apply_row();
        repeat (4) @(negedge clk);
        start = 1'b1;
        repeat (1 << (exponent - 1)) @(negedge clk);
        check_running("with a conversion expected in progress");
        #(0.29 * CLOCK_PERIOD);
        rst_n = 1'b0;
        #(SETTLE);
        check_idle("in reset during a conversion");
        check(temp_code === '0 && vth_code === '0 && mode_out === '0, "codes and mode_out not cleared by reset");

        #(2.63 * CLOCK_PERIOD);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_running("with a conversion expected after reset with start high");
        start = 1'b0;
        wait_done(arrived);
        if (arrived) check_codes();
        repeat (8) @(negedge clk);
        check_idle("after the conversion that follows reset");

        $display("tb_reset: checks = %0d, failures = %0d, samples = %0d, unknown_outputs = %0d",
                 checks, failures, samples, unknown_outputs);
        $finish(0);
    end

endmodule
