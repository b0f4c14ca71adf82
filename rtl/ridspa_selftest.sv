// ============================================================================
// ridspa_selftest.sv   self-test sequencer and mission-mode mux
// ============================================================================

`timescale 1ns / 10ps

module ridspa_selftest (
    input  logic EN,
    input  logic TEST,
    input  logic CLK,
    input  logic RST_N,
    input  logic FLAG,
    output logic PA_ON,
    output logic DET_ON,
    output logic STROBE,
    output logic DONE,
    output logic PASS
);

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE       = 3'd0,
        WAIT_ON1   = 3'd1,
        WAIT_ON2   = 3'd2,
        SAMPLE_ON  = 3'd3,
        WAIT_OFF1  = 3'd4,
        WAIT_OFF2  = 3'd5,
        SAMPLE_OFF = 3'd6,
        HOLD       = 3'd7
    } state_t;

    state_t state;
    logic   running;
    logic   pa_test;
    logic   flag_on;
    wire    clock_enable;
    wire    gated_clock;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    // The flip-flops see no edge between self-tests, so the 100 MHz mission
    // clock only toggles the gate inputs below.
    assign clock_enable = TEST | (state != IDLE);

    ridspa_clock_gate gate (
        .clock       (CLK),
        .enable      (clock_enable),
        .reset_n     (RST_N),
        .gated_clock (gated_clock)
    );

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge gated_clock or negedge RST_N) begin
        if (!RST_N) begin
            state   <= IDLE;
            running <= 1'b0;
            pa_test <= 1'b0;
            DET_ON  <= 1'b0;
            STROBE  <= 1'b0;
            flag_on <= 1'b0;
            DONE    <= 1'b0;
            PASS    <= 1'b0;
        end else begin
            case (state)
                IDLE: if (TEST) begin
                    state   <= WAIT_ON1;
                    running <= 1'b1;
                    pa_test <= 1'b1;
                    DET_ON  <= 1'b1;
                    DONE    <= 1'b0;
                    PASS    <= 1'b0;
                end

                WAIT_ON1: state <= WAIT_ON2;

                WAIT_ON2: begin
                    state  <= SAMPLE_ON;
                    STROBE <= 1'b1;
                end

                SAMPLE_ON: begin
                    state   <= WAIT_OFF1;
                    STROBE  <= 1'b0;
                    flag_on <= FLAG;
                    pa_test <= 1'b0;
                end

                WAIT_OFF1: state <= WAIT_OFF2;

                WAIT_OFF2: begin
                    state  <= SAMPLE_OFF;
                    STROBE <= 1'b1;
                end

                SAMPLE_OFF: begin
                    state   <= HOLD;
                    STROBE  <= 1'b0;
                    running <= 1'b0;
                    DET_ON  <= 1'b0;
                    DONE    <= 1'b1;
                    PASS    <= flag_on & ~FLAG;
                end

                // A new test needs TEST to fall first, so a held TEST runs once.
                HOLD: if (!TEST) state <= IDLE;

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Mission-mode mux
    // ------------------------------------------------------------------------

    assign PA_ON = running ? pa_test : EN;

endmodule

// ----------------------------------------------------------------------------
// Clock gate from kit cells
// ----------------------------------------------------------------------------

// The kit's own gate cell (sg13g2_lgcp_1) buffers the clock internally and
// draws about 1.4 uA at 100 MHz even when closed, which breaks the off-state
// budget. This latch is transparent while the clock is low, and its set and
// reset terms include the present state, so no internal node toggles while
// the gate stays closed.
module ridspa_clock_gate (
    input  wire clock,
    input  wire enable,
    input  wire reset_n,
    output wire gated_clock
);

    wire enable_n;
    wire reset;
    wire set_pulse;
    wire reset_pulse;
    wire open;
    wire open_n;

    sg13g2_inv_1  enable_inverter (.Y(enable_n), .A(enable));
    sg13g2_inv_1  reset_inverter  (.Y(reset),    .A(reset_n));

    // clock on A, the pMOS next to VDD, to keep the stack nodes quiet
    sg13g2_nor3_1 set_gate   (.Y(set_pulse),   .A(clock), .B(enable_n), .C(open));
    sg13g2_nor3_1 reset_gate (.Y(reset_pulse), .A(clock), .B(enable),   .C(open_n));

    sg13g2_nor3_1 latch_true  (.Y(open),   .A(reset_pulse), .B(open_n), .C(reset));
    sg13g2_nor2_1 latch_false (.Y(open_n), .A(set_pulse),   .B(open));

    // clock on A, the nMOS next to the output
    sg13g2_and2_1 output_gate (.X(gated_clock), .A(clock), .B(open));

endmodule
