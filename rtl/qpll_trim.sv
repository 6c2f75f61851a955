// ---------------------------------------------------------------------------
// qpll_trim.sv  two-pass quadrature skew trim with chopping
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module qpll_trim #(
    parameter int SETTLE_CLK = 4,
    parameter int VOTES      = 3,
    parameter int RESET_CLK  = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       skew_hi,
    output logic [4:0] trim,
    output logic       chop,
    output logic       skew_rst,
    output logic       busy,
    output logic       done,
    output logic [1:0] rail,
    output logic [4:0] code0,
    output logic [4:0] code1
);

    localparam int TIMER_BITS = $clog2(SETTLE_CLK + RESET_CLK + 1);
    localparam int VOTE_BITS  = $clog2(VOTES + 1);

    typedef enum logic [2:0] {
        IDLE, RESET, SETTLE, VOTE, DECIDE
    } state_t;

    // The search runs on the offset-binary code (trim + 16), so that it
    // walks the signed range from the top bit down like an unsigned one.
    state_t                state;
    logic                  pass;
    logic [2:0]            position;
    logic [4:0]            decided;
    logic [4:0]            trial;
    logic [TIMER_BITS-1:0] timer;
    logic [VOTE_BITS-1:0]  votes;
    logic [VOTE_BITS-1:0]  high_votes;

    logic                  high;
    logic [4:0]            kept;
    logic [4:0]            result;
    logic [4:0]            result_code;
    logic signed [5:0]     sum;
    logic signed [5:0]     mean;

    // ---------------------------------------------------------------------
    // Decision and result
    // ---------------------------------------------------------------------
    // With chop set the sensor compares the other pair, so its decision is
    // inverted. A high decision means Q lags, which a larger code corrects.
    assign high        = {high_votes, 1'b0} > (VOTE_BITS + 1)'(VOTES);
    assign kept        = high ? trial : decided;
    assign result      = kept == 5'd0 ? 5'd1 : kept;
    assign result_code = result ^ 5'b10000;
    assign sum         = $signed({code0[4], code0}) + $signed({result_code[4], result_code});
    assign mean        = (sum + 6'sd1) >>> 1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            pass       <= 1'b0;
            position   <= '0;
            decided    <= '0;
            trial      <= 5'b10000;
            timer      <= '0;
            votes      <= '0;
            high_votes <= '0;
            trim       <= '0;
            chop       <= 1'b0;
            skew_rst   <= 1'b1;
            busy       <= 1'b0;
            done       <= 1'b0;
            rail       <= '0;
            code0      <= '0;
            code1      <= '0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                state    <= IDLE;
                chop     <= 1'b0;
                skew_rst <= 1'b1;
                busy     <= 1'b0;
            end else if (start) begin
                state    <= RESET;
                pass     <= 1'b0;
                chop     <= 1'b0;
                skew_rst <= 1'b1;
                timer    <= TIMER_BITS'(RESET_CLK - 1);
                busy     <= 1'b1;
                rail     <= '0;
            end else begin
                case (state)
                    // sensor toggles held in reset while chop changes
                    RESET:
                        if (timer == '0) begin
                            state    <= SETTLE;
                            skew_rst <= 1'b0;
                            position <= 3'd4;
                            decided  <= '0;
                            trial    <= 5'b10000;
                            trim     <= 5'b00000;
                            timer    <= TIMER_BITS'(SETTLE_CLK - 1);
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    SETTLE:
                        if (timer == '0) begin
                            state      <= VOTE;
                            votes      <= '0;
                            high_votes <= '0;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    VOTE: begin
                        votes      <= votes + 1'b1;
                        high_votes <= high_votes + VOTE_BITS'(skew_hi ^ chop);
                        if (votes == VOTE_BITS'(VOTES - 1))
                            state <= DECIDE;
                    end

                    DECIDE: begin
                        decided <= kept;
                        if (position != 3'd0) begin
                            state    <= SETTLE;
                            position <= position - 1'b1;
                            trial    <= kept | (5'd1 << (position - 1'b1));
                            trim     <= (kept | (5'd1 << (position - 1'b1))) ^ 5'b10000;
                            timer    <= TIMER_BITS'(SETTLE_CLK - 1);
                        end else if (!pass) begin
                            // first pass ends, second starts with chop set
                            state    <= RESET;
                            pass     <= 1'b1;
                            code0    <= result_code;
                            rail[0]  <= result == 5'd1 || result == 5'd31;
                            chop     <= 1'b1;
                            skew_rst <= 1'b1;
                            timer    <= TIMER_BITS'(RESET_CLK - 1);
                        end else begin
                            // mean of the two passes applied
                            state    <= IDLE;
                            code1    <= result_code;
                            rail[1]  <= result == 5'd1 || result == 5'd31;
                            trim     <= mean[4:0];
                            chop     <= 1'b0;
                            skew_rst <= 1'b1;
                            busy     <= 1'b0;
                            done     <= 1'b1;
                        end
                    end

                    default:
                        state <= IDLE;
                endcase
            end
        end
    end

endmodule
