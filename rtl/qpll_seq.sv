// ---------------------------------------------------------------------------
// qpll_seq.sv  start-up, lock and restart sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module qpll_seq #(
    parameter int BIAS_CLK         = 64,
    parameter int LOCK_TIMEOUT_CLK = 512
) (
    input  logic       clk,
    input  logic       rst_n,

    // register controls
    input  logic       restart_en,
    input  logic       recal,
    input  logic       override_en,
    input  logic       trim_en,
    input  logic [2:0] band_override,
    input  logic [3:0] fine_override,
    input  logic       lol_clear,
    input  logic       ref_lost_clear,

    // watchdog, synchronised to clk
    input  logic       ref_lost,

    // search
    output logic       search_start,
    output logic       search_abort,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [2:0] search_band,
    input  logic [3:0] search_fine,

    // lock detector
    output logic       lock_enable,
    input  logic       qualified,
    input  logic       lost,

    // trim
    output logic       trim_start,
    output logic       trim_abort,
    input  logic       trim_done,

    // outputs
    output logic [2:0] band,
    output logic [3:0] fine,
    output logic       hold,
    output logic       pfd_en,
    output logic       bias_en,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail,
    output logic       trimmed,
    output logic       ref_lost_seen,
    output logic       ref_lost_ack,
    output logic [2:0] state
);

    localparam int TIMER_BITS = $clog2(LOCK_TIMEOUT_CLK > BIAS_CLK ? LOCK_TIMEOUT_CLK : BIAS_CLK);

    localparam logic [2:0] BIAS    = 3'd0;
    localparam logic [2:0] SEARCH  = 3'd1;
    localparam logic [2:0] ACQUIRE = 3'd2;
    localparam logic [2:0] TRIM    = 3'd3;
    localparam logic [2:0] TRACK   = 3'd4;
    localparam logic [2:0] FAIL    = 3'd5;

    logic [TIMER_BITS-1:0] timer;
    logic                  ref_lost_event;
    logic                  running;
    logic                  loss;

    // ref_lost_ack is set on the same edge that clears locked and sets lol,
    // and it releases the watchdog, so that its asynchronous hold on locked
    // and lol ends only after these flops have taken over.
    assign ref_lost_event = ref_lost && !ref_lost_ack;
    assign running        = state == ACQUIRE || state == TRIM || state == TRACK;
    assign loss           = locked && lost;
    assign lock_enable    = running;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= BIAS;
            timer         <= '0;
            band          <= 3'd4;
            fine          <= 4'd8;
            hold          <= 1'b1;
            pfd_en        <= 1'b0;
            bias_en       <= 1'b0;
            locked        <= 1'b0;
            lol           <= 1'b0;
            cal_fail      <= 1'b0;
            trimmed       <= 1'b0;
            ref_lost_seen <= 1'b0;
            ref_lost_ack  <= 1'b0;
            search_start  <= 1'b0;
            search_abort  <= 1'b0;
            trim_start    <= 1'b0;
            trim_abort    <= 1'b0;
        end else begin
            bias_en       <= 1'b1;
            ref_lost_ack  <= ref_lost;
            search_start  <= 1'b0;
            search_abort  <= 1'b0;
            trim_start    <= 1'b0;
            trim_abort    <= 1'b0;

            // sticky status
            if (lol_clear)
                lol <= 1'b0;
            if (ref_lost_clear)
                ref_lost_seen <= 1'b0;
            if (ref_lost_event) begin
                lol           <= 1'b1;
                ref_lost_seen <= 1'b1;
            end

            if (ref_lost_event) begin
                // Counts taken across the gap are wrong, so a lost reference
                // restarts from bias in any state where the control allows.
                locked     <= 1'b0;
                timer      <= '0;
                trim_abort <= state == TRIM;
                if (restart_en || recal) begin
                    state        <= BIAS;
                    hold         <= 1'b1;
                    pfd_en       <= 1'b0;
                    cal_fail     <= 1'b0;
                    trimmed      <= 1'b0;
                    search_abort <= 1'b1;
                end else if (running) begin
                    state <= ACQUIRE;
                end
            end else if (recal) begin
                state        <= BIAS;
                timer        <= '0;
                hold         <= 1'b1;
                pfd_en       <= 1'b0;
                locked       <= 1'b0;
                cal_fail     <= 1'b0;
                trimmed      <= 1'b0;
                trim_abort   <= 1'b1;
                search_abort <= 1'b1;
            end else if (loss) begin
                // loss of lock, restarted only where the control allows
                locked     <= 1'b0;
                lol        <= 1'b1;
                timer      <= '0;
                trim_abort <= state == TRIM;
                if (restart_en) begin
                    state  <= BIAS;
                    hold   <= 1'b1;
                    pfd_en <= 1'b0;
                end else begin
                    state <= ACQUIRE;
                end
            end else begin
                case (state)
                    // bias settles with vctrl held at vmid
                    BIAS:
                        if (timer == TIMER_BITS'(BIAS_CLK - 1)) begin
                            timer    <= '0;
                            cal_fail <= 1'b0;
                            trimmed  <= 1'b0;
                            if (override_en) begin
                                state  <= ACQUIRE;
                                band   <= band_override;
                                fine   <= fine_override;
                                hold   <= 1'b0;
                                pfd_en <= 1'b1;
                            end else begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end else begin
                            timer <= timer + 1'b1;
                        end

                    SEARCH: begin
                        band <= search_band;
                        fine <= search_fine;
                        if (search_done) begin
                            if (search_fail) begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                state  <= ACQUIRE;
                                hold   <= 1'b0;
                                pfd_en <= 1'b1;
                            end
                        end
                    end

                    ACQUIRE:
                        if (qualified) begin
                            locked <= 1'b1;
                            timer  <= '0;
                            if (trim_en) begin
                                state      <= TRIM;
                                trim_start <= 1'b1;
                            end else begin
                                state <= TRACK;
                            end
                        end else if (timer == TIMER_BITS'(LOCK_TIMEOUT_CLK - 1)) begin
                            lol   <= 1'b1;
                            timer <= '0;
                            if (restart_en) begin
                                state  <= BIAS;
                                hold   <= 1'b1;
                                pfd_en <= 1'b0;
                            end
                        end else begin
                            timer <= timer + 1'b1;
                        end

                    TRIM:
                        if (trim_done) begin
                            state   <= TRACK;
                            trimmed <= 1'b1;
                        end

                    TRACK: ;

                    // calibration failed: stopped with vctrl held
                    FAIL: begin
                        hold   <= 1'b1;
                        pfd_en <= 1'b0;
                    end

                    default:
                        state <= BIAS;
                endcase
            end
        end
    end

endmodule
