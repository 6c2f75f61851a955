// ---------------------------------------------------------------------------
// qpll_search.sv  band and fine code search by counting fb
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module qpll_search #(
    parameter int WIDTH       = 10,
    // Wait after a change of the fine code. The count's synchroniser and the
    // code register take 4 clk back, which leaves 31 clk (496 ns) against
    // the DAC's measured settling into vfine to half a code of 319, 420 and
    // 242 ns at tt, slow and fast.
    parameter int SETTLE_CLK  = 35,
    // Wait after a change of band alone, with the fine code held at mid-code
    parameter int BAND_CLK    = 6,
    // Windows, with their step at 8.0 GHz in MHz a count of fb edges, both
    // rising and falling. Each cut gives up resolution: coarse 64 to 28 clk,
    // 15.6 to 35.7; fine 96 to 64 clk, 10.4 to 15.6; confirming (one and a
    // half fine windows) 192 to 96 clk, 5.2 to 10.4. The former count of
    // falling edges alone had 31.25, 20.8 and 10.4 in the former windows.
    parameter int COARSE_CLK  = 28,
    parameter int FINE_CLK    = 64
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             abort,
    input  logic [WIDTH-1:0] total,
    input  logic [WIDTH-1:0] total_rise,
    output logic [2:0]       band,
    output logic [3:0]       fine,
    output logic             busy,
    output logic             done,
    output logic             fail,
    output logic [WIDTH:0]   last_count
);

    // Codes are compared only on fine counts, and errors are kept in those.
    // A count is one off either way, so a reading of r counts puts the true
    // error between r - 1 and r + 1. One fine step is taken as 20.8 MHz,
    // 1.33 fine counts. The repeat in the neighbouring band is taken unless
    // the best reading is 0, which alone proves an error below one step.
    // Two steps are 2.67 fine or 4 confirming counts: a fine reading of 1
    // passes, 2 or 3 is confirmed, and 4 or more fails, as does a confirming
    // reading of 5 or more, so that no code within two steps is failed.
    localparam int ERROR_BITS     = 6;
    localparam int CONFIRM_CLK    = 3 * FINE_CLK / 2;
    localparam int COARSE_TARGET  = 8 * COARSE_CLK;
    localparam int FINE_TARGET    = 8 * FINE_CLK;
    localparam int CONFIRM_TARGET = 8 * CONFIRM_CLK;
    localparam logic [ERROR_BITS-1:0] REPEAT_FROM  = 6'd1;
    localparam logic [ERROR_BITS-1:0] CONFIRM_FROM = 6'd2;
    localparam logic [ERROR_BITS-1:0] FAIL_FROM    = 6'd4;
    localparam logic [ERROR_BITS-1:0] CONFIRM_FAIL = 6'd5;
    localparam logic [ERROR_BITS-1:0] WORST        = '1;
    localparam int TIMER_BITS = $clog2(SETTLE_CLK + 1);

    typedef enum logic [2:0] {
        IDLE, SETTLE, COUNT, DECIDE, CHECK
    } state_t;

    typedef enum logic [1:0] {
        COARSE, FINE, END, CONFIRM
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
    logic                   half_search;
    logic                   repeated;
    logic                   confirmed;
    logic [TIMER_BITS-1:0]  timer;
    logic [WIDTH:0]         count;

    logic                   window_start;
    logic                   window_done;
    logic [WIDTH-1:0]       fall_count;
    logic [WIDTH-1:0]       rise_count;
    logic [WIDTH:0]         window_count;

    logic [WIDTH+1:0]       target;
    logic [WIDTH+1:0]       difference;
    logic [WIDTH+1:0]       distance;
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

    qpll_window #(.WIDTH(WIDTH), .LENGTH_BITS(8)) falls (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (window_start),
        .length (length),
        .total  (total),
        .busy   (),
        .done   (window_done),
        .count  (fall_count)
    );

    qpll_window #(.WIDTH(WIDTH), .LENGTH_BITS(8)) rises (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (window_start),
        .length (length),
        .total  (total_rise),
        .busy   (),
        .done   (),
        .count  (rise_count)
    );

    assign window_count = {1'b0, fall_count} + {1'b0, rise_count};

    // ---------------------------------------------------------------------
    // Count against the target
    // ---------------------------------------------------------------------
    // A count below three quarters of the target cannot come from the
    // oscillator's range. It means the divider has stopped, which it does
    // only above its range, so the code is taken as fast and never kept.
    assign target     = phase == COARSE  ? (WIDTH + 2)'(COARSE_TARGET)
                      : phase == CONFIRM ? (WIDTH + 2)'(CONFIRM_TARGET)
                      :                    (WIDTH + 2)'(FINE_TARGET);
    assign difference = {1'b0, count} - target;
    assign distance   = difference[WIDTH+1] ? -difference : difference;
    assign stopped    = {1'b0, count} < target - (target >> 2);
    assign fast       = stopped || !difference[WIDTH+1];
    assign error      = stopped || distance >= (WIDTH + 2)'(WORST) ? WORST : ERROR_BITS'(distance);
    assign band_next  = fast ? band : band_done;
    assign fine_next  = fast ? fine : fine_done;

    // ---------------------------------------------------------------------
    // Repeat in the neighbouring band
    // ---------------------------------------------------------------------
    // Every fine decision fast means the target lies below this band, every
    // one slow means above it; a higher band code is a lower frequency.
    assign neighbour     = all_fast ? band_done + 3'd1 : band_done - 3'd1;
    assign repeat_search = !repeated && best_error >= REPEAT_FROM
                           && ((all_fast && band_done != 3'd7) || (all_slow && band_done != 3'd0));

    // ---------------------------------------------------------------------
    // Confirming count
    // ---------------------------------------------------------------------
    // Keeping the smallest of many one-off counts favours the low reading,
    // so a reading that cannot decide cal_fail is counted once more over a
    // longer window.
    assign confirm = !confirmed && best_error >= CONFIRM_FROM && best_error < FAIL_FROM;

    assign window_start = state == SETTLE && timer == '0;

    // ---------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase       <= COARSE;
            position    <= '0;
            band        <= 3'd4;
            fine        <= 4'd8;
            band_done   <= '0;
            fine_done   <= '0;
            best_band   <= 3'd4;
            best_fine   <= 4'd8;
            best_error  <= WORST;
            all_fast    <= 1'b0;
            all_slow    <= 1'b0;
            half_search <= 1'b0;
            repeated    <= 1'b0;
            confirmed   <= 1'b0;
            timer       <= '0;
            count       <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            last_count  <= '0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                state <= IDLE;
                busy  <= 1'b0;
                fail  <= 1'b0;
            end else if (start) begin
                // coarse bits, fine at mid-code; the first wait is a whole
                // one, because a restart leaves the last fine code behind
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
                        // ties go to the later trial
                        if (phase == CONFIRM)
                            best_error <= error;
                        else if (phase != COARSE && error <= best_error) begin
                            best_error <= error;
                            best_band  <= band;
                            best_fine  <= fine;
                        end
                        if (phase == FINE || phase == END) begin
                            all_fast <= all_fast && fast;
                            all_slow <= all_slow && !fast;
                        end
                        timer <= TIMER_BITS'(SETTLE_CLK - 1);
                        state <= SETTLE;

                        case (phase)
                            COARSE: begin
                                band_done <= band_next;
                                all_fast  <= 1'b1;
                                all_slow  <= 1'b1;
                                if (position != 2'd0) begin
                                    position <= position - 1'b1;
                                    band     <= band_next | (3'd1 << (position - 1'b1));
                                    timer    <= TIMER_BITS'(BAND_CLK - 1);
                                end else if (band_next != 3'd0) begin
                                    // this band was counted fast at mid-code,
                                    // which decides the fine MSB
                                    phase       <= FINE;
                                    position    <= 2'd2;
                                    band        <= band_next;
                                    fine_done   <= 4'd8;
                                    fine        <= 4'd12;
                                    half_search <= 1'b1;
                                end else begin
                                    phase       <= FINE;
                                    position    <= 2'd3;
                                    band        <= 3'd0;
                                    fine_done   <= 4'd0;
                                    fine        <= 4'd8;
                                    half_search <= 1'b0;
                                end
                            end

                            FINE: begin
                                fine_done <= fine_next;
                                if (position != 2'd0) begin
                                    position <= position - 1'b1;
                                    fine     <= fine_next | (4'd1 << (position - 1'b1));
                                end else if (fine_next == 4'd0 || (half_search && fine_next == 4'd8)) begin
                                    // the bracketing end code has only a
                                    // coarse count, or none, so it gets a
                                    // fine count of its own
                                    phase <= END;
                                    fine  <= fine_next;
                                end else begin
                                    state <= CHECK;
                                end
                            end

                            default:
                                state <= CHECK;
                        endcase
                    end

                    CHECK:
                        if (half_search && all_slow) begin
                            // Code 8 counted fast in the coarse window but
                            // slow in its own, so the target lies in the
                            // lower half of this band, which stands in for
                            // the repeat.
                            state       <= SETTLE;
                            phase       <= FINE;
                            position    <= 2'd2;
                            repeated    <= 1'b1;
                            half_search <= 1'b0;
                            fine_done   <= 4'd0;
                            fine        <= 4'd4;
                            all_fast    <= 1'b1;
                            all_slow    <= 1'b1;
                            timer       <= TIMER_BITS'(SETTLE_CLK - 1);
                        end else if (repeat_search) begin
                            state       <= SETTLE;
                            phase       <= FINE;
                            position    <= 2'd3;
                            repeated    <= 1'b1;
                            half_search <= 1'b0;
                            band_done   <= neighbour;
                            band        <= neighbour;
                            fine_done   <= 4'd0;
                            fine        <= 4'd8;
                            all_fast    <= 1'b1;
                            all_slow    <= 1'b1;
                            timer       <= TIMER_BITS'(SETTLE_CLK - 1);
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
                            fail  <= confirmed ? best_error >= CONFIRM_FAIL : best_error >= FAIL_FROM;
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
