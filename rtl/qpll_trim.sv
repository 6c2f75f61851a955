// ---------------------------------------------------------------------------
// qpll_trim.sv  three-code quadrature trim and bank mapping
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module qpll_trim #(
    parameter int RESET_CLK  = 1,
    parameter int SETTLE_CLK = 4,
    parameter int VOTES      = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       skew_hi,
    output logic [4:0] trim_i,
    output logic [4:0] trim_q,
    output logic [4:0] trim_ib,
    output logic [4:0] trim_qb,
    output logic [1:0] skew_rot,
    output logic [1:0] skew_sel,
    output logic       skew_rst,
    output logic       busy,
    output logic       done,
    output logic [4:0] code_a,
    output logic [4:0] code_b,
    output logic [4:0] code_c,
    output logic [4:0] pass_a0,
    output logic [4:0] pass_a1,
    output logic [4:0] pass_b0,
    output logic [4:0] pass_b1,
    output logic [4:0] pass_c0,
    output logic [4:0] pass_c1,
    output logic [5:0] pass_rail,
    output logic [3:0] bank_rail
);

    if (RESET_CLK < 1 || SETTLE_CLK < 1 || VOTES < 1) begin : bad_timing
        $error("qpll_trim: RESET_CLK, SETTLE_CLK and VOTES must be at least 1");
    end

    localparam int COUNT_BITS = $clog2((RESET_CLK > SETTLE_CLK + VOTES
                                        ? RESET_CLK : SETTLE_CLK + VOTES) + 1);
    localparam int VOTE_BITS  = $clog2(VOTES + 1);
    localparam int LAST_VOTE  = SETTLE_CLK + VOTES - 1;

    localparam logic [1:0] CODE_A = 2'd0;
    localparam logic [1:0] CODE_B = 2'd1;
    localparam logic [1:0] CODE_C = 2'd2;

    typedef enum logic [1:0] {
        IDLE, HOLD, SENSE
    } state_t;

    // ---------------------------------------------------------------------
    // Registers and their next values
    // ---------------------------------------------------------------------
    // The search runs on the offset-binary code (code + 16), so that it
    // walks the signed range from the top bit down like an unsigned one.
    state_t                state,        state_next;
    logic [1:0]            index,        index_next;
    logic                  pass,         pass_next;
    logic [2:0]            position,     position_next;
    logic [4:0]            decided,      decided_next;
    logic [COUNT_BITS-1:0] count,        count_next;
    logic [VOTE_BITS-1:0]  high_votes,   high_votes_next;
    logic [4:0]            code_a_next,  code_b_next,  code_c_next;
    logic [4:0]            pass_a0_next, pass_a1_next, pass_b0_next;
    logic [4:0]            pass_b1_next, pass_c0_next, pass_c1_next;
    logic [5:0]            pass_rail_next;
    logic [1:0]            skew_rot_next, skew_sel_next;
    logic                  skew_rst_next;
    logic                  busy_next;
    logic                  done_next;

    logic                  skew_sync;
    logic [VOTE_BITS:0]    high_total;
    logic                  up;
    logic [4:0]            trial;
    logic [4:0]            kept;
    logic [4:0]            result;
    logic [4:0]            first_pass;
    logic [4:0]            mean;

    logic [4:0]            bank_i, bank_q, bank_ib, bank_qb;
    logic [3:0]            saturated;

    // ---------------------------------------------------------------------
    // Comparator through its synchroniser
    // ---------------------------------------------------------------------
    qpll_sync decision_sync (.clk(clk), .rst_n(rst_n), .d(skew_hi), .q(skew_sync));

    // ---------------------------------------------------------------------
    // Decision and pass result
    // ---------------------------------------------------------------------
    // The second pass of every code runs in the rotation that reverses its
    // condition, so its decision is inverted. A high decision asks for a
    // larger code.
    assign high_total = (VOTE_BITS + 1)'(high_votes) + (VOTE_BITS + 1)'(skew_sync);
    assign up         = ({high_total, 1'b0} > (VOTE_BITS + 2)'(VOTES)) ^ pass;
    assign trial      = decided | (5'd1 << position);
    assign kept       = up ? trial : decided;
    assign result     = kept ^ 5'b10000;

    always_comb begin
        case (index)
            CODE_A:  first_pass = pass_a0;
            CODE_B:  first_pass = pass_b0;
            default: first_pass = pass_c0;
        endcase
    end

    assign mean = pass_mean(first_pass, result);

    function automatic logic [4:0] pass_mean(input logic [4:0] first, input logic [4:0] second);
        logic signed [5:0] sum;
        sum = $signed({first[4], first}) + $signed({second[4], second}) + 6'sd1;
        return 5'(sum >>> 1);
    endfunction

    // ---------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------
    always_comb begin
        state_next      = state;
        index_next      = index;
        pass_next       = pass;
        position_next   = position;
        decided_next    = decided;
        count_next      = count;
        high_votes_next = high_votes;
        code_a_next     = code_a;
        code_b_next     = code_b;
        code_c_next     = code_c;
        pass_a0_next    = pass_a0;
        pass_a1_next    = pass_a1;
        pass_b0_next    = pass_b0;
        pass_b1_next    = pass_b1;
        pass_c0_next    = pass_c0;
        pass_c1_next    = pass_c1;
        pass_rail_next  = pass_rail;
        skew_rot_next   = skew_rot;
        skew_sel_next   = skew_sel;
        skew_rst_next   = skew_rst;
        busy_next       = busy;
        done_next       = 1'b0;

        if (abort) begin
            // an interrupted search leaves the chains untrimmed
            state_next    = IDLE;
            code_a_next   = '0;
            code_b_next   = '0;
            code_c_next   = '0;
            skew_rot_next = 2'd0;
            skew_sel_next = 2'd0;
            skew_rst_next = 1'b1;
            busy_next     = 1'b0;
        end else if (start) begin
            state_next     = HOLD;
            index_next     = CODE_A;
            pass_next      = 1'b0;
            position_next  = 3'd4;
            decided_next   = '0;
            count_next     = COUNT_BITS'(1);
            code_a_next    = '0;
            code_b_next    = '0;
            code_c_next    = '0;
            pass_rail_next = '0;
            skew_rot_next  = 2'd0;
            skew_sel_next  = CODE_A;
            skew_rst_next  = 1'b1;
            busy_next      = 1'b1;
        end else begin
            case (state)
                // filters and comparator held while the codes settle
                HOLD:
                    if (count == COUNT_BITS'(RESET_CLK)) begin
                        state_next      = SENSE;
                        skew_rst_next   = 1'b0;
                        count_next      = COUNT_BITS'(1);
                        high_votes_next = '0;
                    end else begin
                        count_next = count + 1'b1;
                    end

                // SETTLE_CLK covers the filters, the comparator clock and
                // the synchroniser; the votes follow it
                SENSE:
                    if (count != COUNT_BITS'(LAST_VOTE)) begin
                        count_next = count + 1'b1;
                        if (count >= COUNT_BITS'(SETTLE_CLK))
                            high_votes_next = high_votes + VOTE_BITS'(skew_sync);
                    end else begin
                        state_next    = HOLD;
                        count_next    = COUNT_BITS'(1);
                        skew_rst_next = 1'b1;

                        if (position != 3'd0) begin
                            // next bit of this pass
                            position_next = position - 1'b1;
                            decided_next  = kept;
                            case (index)
                                CODE_A:  code_a_next = (kept | (5'd1 << (position - 1'b1))) ^ 5'b10000;
                                CODE_B:  code_b_next = (kept | (5'd1 << (position - 1'b1))) ^ 5'b10000;
                                default: code_c_next = (kept | (5'd1 << (position - 1'b1))) ^ 5'b10000;
                            endcase
                        end else begin
                            // pass ends; the next starts from code 0
                            position_next = 3'd4;
                            decided_next  = '0;
                            pass_rail_next[{index, pass}] = kept == 5'd0 || kept == 5'd31;

                            if (!pass) begin
                                pass_next     = 1'b1;
                                skew_rot_next = index == CODE_C ? 2'd1 : 2'd2;
                                case (index)
                                    CODE_A:  begin pass_a0_next = result; code_a_next = '0; end
                                    CODE_B:  begin pass_b0_next = result; code_b_next = '0; end
                                    default: begin pass_c0_next = result; code_c_next = '0; end
                                endcase
                            end else begin
                                pass_next     = 1'b0;
                                skew_rot_next = 2'd0;
                                case (index)
                                    CODE_A:  begin pass_a1_next = result; code_a_next = mean; end
                                    CODE_B:  begin pass_b1_next = result; code_b_next = mean; end
                                    default: begin pass_c1_next = result; code_c_next = mean; end
                                endcase

                                if (index != CODE_C) begin
                                    index_next    = index + 1'b1;
                                    skew_sel_next = index + 1'b1;
                                end else begin
                                    // mean of every code applied
                                    state_next    = IDLE;
                                    index_next    = CODE_A;
                                    skew_sel_next = CODE_A;
                                    busy_next     = 1'b0;
                                    done_next     = 1'b1;
                                end
                            end
                        end
                    end

                default:
                    state_next = IDLE;
            endcase
        end
    end

    // ---------------------------------------------------------------------
    // Bank codes
    // ---------------------------------------------------------------------
    // Every chain sits at its offset from the earliest one, m = -min(0, A,
    // C, B + C), so that no condition moves and the earliest chain carries
    // no standing load.
    always_comb begin
        logic signed [6:0] a, b, c, least, shift;
        logic signed [6:0] position_i, position_q, position_ib, position_qb;
        a     = 7'(signed'(code_a_next));
        b     = 7'(signed'(code_b_next));
        c     = 7'(signed'(code_c_next));
        least = 7'sd0;
        if (a < least)
            least = a;
        if (c < least)
            least = c;
        if (b + c < least)
            least = b + c;
        shift       = -least;
        position_i  = shift;
        position_q  = shift + c;
        position_ib = shift + a;
        position_qb = shift + b + c;
        {saturated[0], bank_i}  = saturate(position_i);
        {saturated[1], bank_q}  = saturate(position_q);
        {saturated[2], bank_ib} = saturate(position_ib);
        {saturated[3], bank_qb} = saturate(position_qb);
    end

    // rail flag in the top bit
    function automatic logic [5:0] saturate(input logic signed [6:0] value);
        if (value > 7'sd31)
            return {1'b1, 5'd31};
        else if (value < 7'sd0)
            return {1'b1, 5'd0};
        else
            return {1'b0, 5'(value)};
    endfunction

    // ---------------------------------------------------------------------
    // Flops
    // ---------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            index      <= CODE_A;
            pass       <= 1'b0;
            position   <= 3'd4;
            decided    <= '0;
            count      <= '0;
            high_votes <= '0;
            code_a     <= '0;
            code_b     <= '0;
            code_c     <= '0;
            pass_a0    <= '0;
            pass_a1    <= '0;
            pass_b0    <= '0;
            pass_b1    <= '0;
            pass_c0    <= '0;
            pass_c1    <= '0;
            pass_rail  <= '0;
            skew_rot   <= 2'd0;
            skew_sel   <= 2'd0;
            skew_rst   <= 1'b1;
            busy       <= 1'b0;
            done       <= 1'b0;
            trim_i     <= '0;
            trim_q     <= '0;
            trim_ib    <= '0;
            trim_qb    <= '0;
            bank_rail  <= '0;
        end else begin
            state      <= state_next;
            index      <= index_next;
            pass       <= pass_next;
            position   <= position_next;
            decided    <= decided_next;
            count      <= count_next;
            high_votes <= high_votes_next;
            code_a     <= code_a_next;
            code_b     <= code_b_next;
            code_c     <= code_c_next;
            pass_a0    <= pass_a0_next;
            pass_a1    <= pass_a1_next;
            pass_b0    <= pass_b0_next;
            pass_b1    <= pass_b1_next;
            pass_c0    <= pass_c0_next;
            pass_c1    <= pass_c1_next;
            pass_rail  <= pass_rail_next;
            skew_rot   <= skew_rot_next;
            skew_sel   <= skew_sel_next;
            skew_rst   <= skew_rst_next;
            busy       <= busy_next;
            done       <= done_next;
            trim_i     <= bank_i;
            trim_q     <= bank_q;
            trim_ib    <= bank_ib;
            trim_qb    <= bank_qb;
            bank_rail  <= saturated;
        end
    end

endmodule
