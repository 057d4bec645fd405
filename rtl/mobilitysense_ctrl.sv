// ==============================================================================
// mobilitysense_ctrl.sv  oscillator conversion control
// ==============================================================================

`timescale 1ns / 1ps

module mobilitysense_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  n,
    input  logic [1:0]  mode,
    input  logic        osc_p,
    input  logic        osc_v,
    output logic        en,
    output logic        mode_p,
    output logic [11:0] temp_code,
    output logic [11:0] vth_code,
    output logic [1:0]  mode_out,
    output logic        done
);

    // ==========================================================================
    // Clock domain
    // ==========================================================================

    localparam int         WARMUP_CYCLES  = 12;
    localparam int         CAPTURE_CYCLES = 3;
    localparam logic [1:0] MODE_NMOS      = 2'd0;
    localparam logic [1:0] MODE_PMOS      = 2'd1;

    typedef enum logic [2:0] {
        IDLE,
        WARMUP,
        WINDOW,
        SETTLE,
        FINISH
    } state_t;

    // Reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Window length
    logic [3:0] exponent;
    logic [9:0] window_last;

    always_comb begin
        if (n < 4'd4)       exponent = 4'd4;
        else if (n > 4'd10) exponent = 4'd10;
        else                exponent = n;
    end

    assign window_last = 10'((11'd1 << exponent) - 11'd1);

    // Channel select. The retention code 2 and the spare code 3 run the NMOS
    // channel until the retention sequence exists. mode_p is held until done,
    // not only through the window, because each counter still counts for two
    // oscillator periods after the gate falls.
    logic [1:0] mode_next;
    logic [1:0] mode_run;

    assign mode_next = mode == MODE_PMOS ? MODE_PMOS : MODE_NMOS;

    // Sequencer
    state_t      state;
    logic [9:0]  timer;
    logic        gate;
    logic        clear;
    logic        half_rate;
    logic [11:0] hold_p;
    logic [11:0] hold_v;

    // The clear is set by reset and held between windows. It is the only
    // reset of the oscillator domains, so a stopped oscillator still reads 0.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            timer     <= '0;
            en        <= 1'b0;
            mode_run  <= MODE_NMOS;
            mode_p    <= 1'b0;
            mode_out  <= MODE_NMOS;
            gate      <= 1'b0;
            clear     <= 1'b1;
            half_rate <= 1'b0;
            done      <= 1'b0;
            temp_code <= '0;
            vth_code  <= '0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        en       <= 1'b1;
                        mode_run <= mode_next;
                        mode_p   <= mode_next == MODE_PMOS;
                        timer    <= 10'(WARMUP_CYCLES - 1);
                        state    <= WARMUP;
                    end
                end

                WARMUP: begin
                    if (timer == '0) begin
                        gate      <= 1'b1;
                        clear     <= 1'b0;
                        half_rate <= exponent == 4'd10;
                        timer     <= window_last;
                        state     <= WINDOW;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                end

                WINDOW: begin
                    if (timer == '0) begin
                        gate  <= 1'b0;
                        timer <= 10'(CAPTURE_CYCLES - 1);
                        state <= SETTLE;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                end

                // The hold registers are read here without a synchroniser. They
                // load within two oscillator periods of the close, well before
                // this edge for any oscillator above about 25 kHz.
                SETTLE: begin
                    if (timer == '0) begin
                        temp_code <= hold_p;
                        vth_code  <= hold_v;
                        mode_out  <= mode_run;
                        state     <= FINISH;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                end

                // With start still high and the mode unchanged, WARMUP opens
                // the next window after a single cycle, which is the one cycle
                // of clear it needs. A new mode switches the threshold
                // reference, so that conversion waits the full warm-up.
                FINISH: begin
                    done  <= 1'b1;
                    clear <= 1'b1;
                    if (start) begin
                        mode_run <= mode_next;
                        mode_p   <= mode_next == MODE_PMOS;
                        timer    <= mode_next == mode_run ? 10'd0 : 10'(WARMUP_CYCLES - 1);
                        state    <= WARMUP;
                    end else begin
                        en     <= 1'b0;
                        mode_p <= 1'b0;
                        state  <= IDLE;
                    end
                end

                default: begin
                    en     <= 1'b0;
                    mode_p <= 1'b0;
                    gate   <= 1'b0;
                    clear  <= 1'b1;
                    state  <= IDLE;
                end
            endcase
        end
    end

    // ==========================================================================
    // Oscillator domains
    // ==========================================================================

    mobilitysense_counter counter_p (
        .osc       (osc_p),
        .clear     (clear),
        .gate      (gate),
        .half_rate (half_rate),
        .hold      (hold_p)
    );

    mobilitysense_counter counter_v (
        .osc       (osc_v),
        .clear     (clear),
        .gate      (gate),
        .half_rate (half_rate),
        .hold      (hold_v)
    );

endmodule

// ==============================================================================
// Gated period counter
// ==============================================================================

module mobilitysense_counter (
    input  logic        osc,
    input  logic        clear,
    input  logic        gate,
    input  logic        half_rate,
    output logic [11:0] hold
);

    logic [1:0]  gate_sync;
    logic        phase;
    logic [11:0] count;
    logic [11:0] count_next;
    logic        counted;

    assign counted    = gate_sync[1] && (!half_rate || phase);
    assign count_next = (counted && count != 12'hfff) ? count + 12'd1 : count;

    // Every register here is cleared asynchronously from the clock domain.
    // The clear is released only with the gate low and two flops ahead of
    // the count, so every D input still equals its cleared value then.
    always_ff @(posedge osc or posedge clear) begin
        if (clear) begin
            gate_sync <= 2'b00;
            phase     <= 1'b0;
            count     <= '0;
            hold      <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};

            if (gate_sync[1]) begin
                phase <= !phase;
                count <= count_next;
            end

            // The synchronised gate falls on this edge, and its last counted
            // edge is this one, so the hold takes the updated count.
            if (gate_sync[1] && !gate_sync[0])
                hold <= count_next;
        end
    end

endmodule
