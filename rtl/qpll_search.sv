// ---------------------------------------------------------------------------
// qpll_search.sv  band and fine code search by counting fb
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module qpll_search #(
    parameter int WIDTH      = 10,
    // Wait after each code change before the count starts. The fine DAC
    // settles into the oscillator's vfine network (about 8 pF) in about
    // 340 ns at tt and 420 ns at slow by estimate, until the cp bench
    // measures it. 40 clk is 640 ns, and the count's synchroniser takes back
    // 2 to 3 clk of it, which leaves about 600 ns, over 40% above the slow
    // figure.
    parameter int SETTLE_CLK = 40,
    parameter int COARSE_CLK = 64,
    parameter int FINE_CLK   = 96
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] total,
    output logic [2:0]       band,
    output logic [3:0]       fine,
    output logic             busy,
    output logic             done,
    output logic             fail,
    output logic [WIDTH-1:0] last_count
);

    // Errors are kept in units of 1/768 of the target, so that a coarse
    // count (256 at 8.0 GHz) weighs 3, a fine count (384) 2 and a confirming
    // count (768) 1. One fine count is about one fine step (20.8 MHz
    // against 21 MHz at tt).
    localparam int ERROR_BITS     = 12;
    localparam int CONFIRM_CLK    = 2 * FINE_CLK;
    localparam int COARSE_TARGET  = 4 * COARSE_CLK;
    localparam int FINE_TARGET    = 4 * FINE_CLK;
    localparam int CONFIRM_TARGET = 4 * CONFIRM_CLK;
    localparam logic [ERROR_BITS-1:0] ONE_STEP  = 12'd2;
    localparam logic [ERROR_BITS-1:0] TWO_STEPS = 12'd4;
    localparam logic [ERROR_BITS-1:0] WORST     = '1;
    localparam int TIMER_BITS = $clog2(SETTLE_CLK + 1);

    typedef enum logic [2:0] {
        IDLE, SETTLE, COUNT, DECIDE, CHECK
    } state_t;

    typedef enum logic [1:0] {
        COARSE, FINE, LAST, CONFIRM
    } phase_t;

    state_t                 state;
    phase_t                 phase;
    logic [1:0]             position;
    logic [2:0]             band_done;
    logic [3:0]             fine_done;
    logic [2:0]             best_band;
    logic [3:0]             best_fine;
    logic [ERROR_BITS-1:0]  best_error;
    logic                   all_fast;
    logic                   all_slow;
    logic                   repeated;
    logic                   confirmed;
    logic [TIMER_BITS-1:0]  timer;
    logic [WIDTH-1:0]       count;

    logic                   window_start;
    logic                   window_done;
    logic [WIDTH-1:0]       window_count;

    logic [WIDTH:0]         target;
    logic [WIDTH:0]         difference;
    logic [WIDTH:0]         distance;
    logic                   stopped;
    logic                   fast;
    logic [ERROR_BITS-1:0]  error;
    logic [2:0]             band_next;
    logic [3:0]             fine_next;
    logic                   repeat_search;
    logic                   confirm;
    logic [2:0]             neighbour;
    logic [7:0]             length;

    assign length = phase == COARSE  ? 8'(COARSE_CLK)
                  : phase == CONFIRM ? 8'(CONFIRM_CLK)
                  :                    8'(FINE_CLK);

    qpll_window #(.WIDTH(WIDTH), .LENGTH_BITS(8)) window (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (window_start),
        .length (length),
        .total  (total),
        .busy   (),
        .done   (window_done),
        .count  (window_count)
    );

    // ---------------------------------------------------------------------
    // Count against the target
    // ---------------------------------------------------------------------
    // A count below three quarters of the target cannot come from the
    // oscillator's range. It means the divider has stopped, which it does
    // only above its range, so the code is taken as fast and never kept.
    assign target     = phase == COARSE  ? (WIDTH + 1)'(COARSE_TARGET)
                      : phase == CONFIRM ? (WIDTH + 1)'(CONFIRM_TARGET)
                      :                    (WIDTH + 1)'(FINE_TARGET);
    assign difference = {1'b0, count} - target;
    assign distance   = difference[WIDTH] ? -difference : difference;
    assign stopped    = {1'b0, count} < target - (target >> 2);
    assign fast       = stopped || !difference[WIDTH];
    assign error      = stopped          ? WORST
                      : phase == COARSE  ? ERROR_BITS'(distance) + ERROR_BITS'({distance, 1'b0})
                      : phase == CONFIRM ? ERROR_BITS'(distance)
                      :                    ERROR_BITS'({distance, 1'b0});
    assign band_next  = fast ? band : band_done;
    assign fine_next  = fast ? fine : fine_done;

    // ---------------------------------------------------------------------
    // Repeat in the neighbouring band
    // ---------------------------------------------------------------------
    // Every fine decision fast means the target lies below this band, every
    // one slow means above it; a higher band code is a lower frequency.
    assign neighbour     = all_fast ? band_done + 3'd1 : band_done - 3'd1;
    assign repeat_search = !repeated && best_error > ONE_STEP
                           && ((all_fast && band_done != 3'd7) || (all_slow && band_done != 3'd0));

    // ---------------------------------------------------------------------
    // Confirming count
    // ---------------------------------------------------------------------
    // A count is one off either way, so a best error of 3 or 4 (one coarse
    // or two fine counts) may hide up to three fine steps, and keeping the
    // smallest of many counts favours the low reading. Such a code is
    // counted once more over twice the fine window before cal_fail is
    // decided, which costs about 3.8 us only in that case.
    assign confirm = !confirmed && best_error > ONE_STEP && best_error <= TWO_STEPS;

    assign window_start = state == SETTLE && timer == '0;

    // ---------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            phase      <= COARSE;
            position   <= '0;
            band       <= 3'd4;
            fine       <= 4'd8;
            band_done  <= '0;
            fine_done  <= '0;
            best_band  <= 3'd4;
            best_fine  <= 4'd8;
            best_error <= WORST;
            all_fast   <= 1'b0;
            all_slow   <= 1'b0;
            repeated   <= 1'b0;
            confirmed  <= 1'b0;
            timer      <= '0;
            count      <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
            last_count <= '0;
        end else begin
            done <= 1'b0;

            if (start) begin
                // coarse bits, fine at mid-code
                state      <= SETTLE;
                phase      <= COARSE;
                position   <= 2'd2;
                band_done  <= '0;
                band       <= 3'd4;
                fine       <= 4'd8;
                best_error <= WORST;
                repeated   <= 1'b0;
                confirmed  <= 1'b0;
                timer      <= TIMER_BITS'(SETTLE_CLK - 1);
                busy       <= 1'b1;
                fail       <= 1'b0;
            end else begin
                case (state)
                    SETTLE:
                        if (timer == '0)
                            state <= COUNT;
                        else
                            timer <= timer - 1'b1;

                    COUNT:
                        if (window_done) begin
                            count      <= window_count;
                            last_count <= window_count;
                            state      <= DECIDE;
                        end

                    DECIDE: begin
                        if (phase == CONFIRM)
                            best_error <= error;
                        else if (error < best_error) begin
                            best_error <= error;
                            best_band  <= band;
                            best_fine  <= fine;
                        end
                        timer <= TIMER_BITS'(SETTLE_CLK - 1);
                        state <= SETTLE;

                        case (phase)
                            COARSE: begin
                                band_done <= band_next;
                                if (position != 2'd0) begin
                                    position <= position - 1'b1;
                                    band     <= band_next | (3'd1 << (position - 1'b1));
                                end else if (band_next != 3'd0) begin
                                    // this band was counted at mid-code and
                                    // was fast, which decides the fine MSB
                                    phase     <= FINE;
                                    position  <= 2'd2;
                                    band      <= band_next;
                                    fine_done <= 4'd8;
                                    fine      <= 4'd12;
                                    all_fast  <= 1'b1;
                                    all_slow  <= 1'b0;
                                end else begin
                                    phase     <= FINE;
                                    position  <= 2'd3;
                                    band      <= 3'd0;
                                    fine_done <= 4'd0;
                                    fine      <= 4'd8;
                                    all_fast  <= 1'b1;
                                    all_slow  <= 1'b1;
                                end
                            end

                            FINE: begin
                                fine_done <= fine_next;
                                all_fast  <= all_fast && fast;
                                all_slow  <= all_slow && !fast;
                                if (position != 2'd0) begin
                                    position <= position - 1'b1;
                                    fine     <= fine_next | (4'd1 << (position - 1'b1));
                                end else if (fine_next == 4'd0) begin
                                    // fine code 0 is the result but was
                                    // never counted
                                    phase <= LAST;
                                    fine  <= 4'd0;
                                end else begin
                                    state <= CHECK;
                                end
                            end

                            default:
                                state <= CHECK;
                        endcase
                    end

                    CHECK:
                        if (repeat_search) begin
                            state     <= SETTLE;
                            phase     <= FINE;
                            position  <= 2'd3;
                            repeated  <= 1'b1;
                            band_done <= neighbour;
                            band      <= neighbour;
                            fine_done <= 4'd0;
                            fine      <= 4'd8;
                            all_fast  <= 1'b1;
                            all_slow  <= 1'b1;
                            timer     <= TIMER_BITS'(SETTLE_CLK - 1);
                        end else if (confirm) begin
                            state     <= SETTLE;
                            phase     <= CONFIRM;
                            confirmed <= 1'b1;
                            band      <= best_band;
                            fine      <= best_fine;
                            timer     <= TIMER_BITS'(SETTLE_CLK - 1);
                        end else begin
                            state <= IDLE;
                            band  <= best_band;
                            fine  <= best_fine;
                            fail  <= best_error > TWO_STEPS;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end

                    default:
                        state <= IDLE;
                endcase
            end
        end
    end

endmodule
