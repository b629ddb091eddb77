// ----------------------------------------------------------------------
// chirlev_ctrl.sv    Gain, range and mode lines of the channel
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module chirlev_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] gain,
    input  logic       range_sel,
    input  logic [1:0] dcoc_sel,
    input  logic       power_down,
    input  logic       restart,
    input  logic [5:0] fast_length,
    output logic [6:0] g,
    output logic       rng,
    output logic       dcoc1,
    output logic       dcoc2,
    output logic       fast,
    output logic       pd
);

    // Reset gives 0 dB, so a strong echo at power-up clips nowhere, and the
    // 12.5 kHz range, whose loops settle seven times faster than the other.
    // Both loops are closed at reset, as the range filter needs.
    localparam logic [6:0] RESET_LINE  = 7'b0000001;
    localparam logic       RESET_RANGE = 1'b1;
    localparam logic [1:0] RESET_LOOPS = 2'b11;

    logic [6:0] target;
    logic [6:0] next_line;
    logic       changing;
    logic       raising;
    logic       started;
    logic       waking;
    logic       closing;
    logic       hold_start;
    logic [5:0] hold_left;
    logic [5:0] next_left;

    // ------------------------------------------------------------------
    // Gain code to one line
    // ------------------------------------------------------------------
    // Code 7 has no step of its own and selects 36 dB.
    always_comb begin
        case (gain)
            3'd0:    target = 7'b0000001;
            3'd1:    target = 7'b0000010;
            3'd2:    target = 7'b0000100;
            3'd3:    target = 7'b0001000;
            3'd4:    target = 7'b0010000;
            3'd5:    target = 7'b0100000;
            default: target = 7'b1000000;
        endcase
    end

    // ------------------------------------------------------------------
    // Make-before-break change
    // ------------------------------------------------------------------
    // The lines come straight from flip-flops, so no gate can glitch one
    // low. A change holds the old and the new line together for one clock,
    // and a new code that arrives meanwhile waits until the change is done.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g         <= RESET_LINE;
            next_line <= RESET_LINE;
            changing  <= 1'b0;
        end else if (changing) begin
            g         <= next_line;
            changing  <= 1'b0;
        end else if (target != g) begin
            g         <= g | target;
            next_line <= target;
            changing  <= 1'b1;
        end
    end

    // ------------------------------------------------------------------
    // Range bit
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rng <= RESET_RANGE;
        else        rng <= range_sel;
    end

    // ------------------------------------------------------------------
    // Loop enables and power-down
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {dcoc2, dcoc1} <= RESET_LOOPS;
            pd             <= 1'b0;
        end else begin
            {dcoc2, dcoc1} <= dcoc_sel;
            pd             <= power_down;
        end
    end

    // ------------------------------------------------------------------
    // Causes of a fast hold
    // ------------------------------------------------------------------
    // started is low only until the first clock after reset is released,
    // which is a start-up from whatever state the channel was left in.
    assign raising    = !changing && target != g;
    assign waking     = pd && !power_down;
    assign closing    = |(dcoc_sel & ~{dcoc2, dcoc1});
    assign hold_start = !started || raising || restart || waking || closing;

    // ------------------------------------------------------------------
    // Fast hold
    // ------------------------------------------------------------------
    // hold_left counts the clocks left in a hold, the current one included,
    // so fast is high for exactly fast_length clocks from the one that
    // starts it. fast_length is read only at a start: a change during a
    // hold takes effect at the next start, and a start with fast_length 0
    // ends a hold that is running. A clock that samples power_down high
    // ends any hold and drops any start, so fast is never high with pd;
    // the clock that lowers pd starts the hold of the wake-up.
    always_comb begin
        if (power_down)          next_left = '0;
        else if (hold_start)     next_left = fast_length;
        else if (hold_left != 0) next_left = hold_left - 6'd1;
        else                     next_left = '0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started   <= 1'b0;
            hold_left <= '0;
            fast      <= 1'b0;
        end else begin
            started   <= 1'b1;
            hold_left <= next_left;
            fast      <= next_left != 0;
        end
    end

endmodule
