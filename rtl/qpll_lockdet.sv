// ---------------------------------------------------------------------------
// qpll_lockdet.sv  lock and loss-of-lock qualification
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module qpll_lockdet #(
    parameter int WIDTH        = 10,
    parameter int SAMPLES      = 64,
    parameter int DIRTY_LIMIT  = 8,
    parameter int WINDOW_CLK   = 32,
    parameter int WINDOWS      = 2
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             pd_err,
    input  logic [WIDTH-1:0] total,
    output logic             qualified,
    output logic             lost,
    output logic [WIDTH-1:0] last_count
);

    localparam int RUN_BITS = $clog2(SAMPLES + 1);
    localparam int WINDOW_COUNT = 4 * WINDOW_CLK;

    logic [SAMPLES-1:0]  history;
    logic [RUN_BITS-1:0] dirty;
    logic [RUN_BITS-1:0] clean_run;
    logic [1:0]          exact_run;
    logic [1:0]          off_run;

    logic                window_start;
    logic                window_busy;
    logic                window_done;
    logic [WIDTH-1:0]    window_count;

    // ---------------------------------------------------------------------
    // Detector samples
    // ---------------------------------------------------------------------
    // dirty is the number of high samples among the last SAMPLES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history   <= '0;
            dirty     <= '0;
            clean_run <= '0;
        end else if (!enable) begin
            history   <= '0;
            dirty     <= '0;
            clean_run <= '0;
        end else begin
            history <= {history[SAMPLES-2:0], pd_err};
            dirty   <= dirty + RUN_BITS'(pd_err) - RUN_BITS'(history[SAMPLES-1]);
            if (pd_err)
                clean_run <= '0;
            else if (clean_run != RUN_BITS'(SAMPLES))
                clean_run <= clean_run + 1'b1;
        end
    end

    // ---------------------------------------------------------------------
    // Count windows
    // ---------------------------------------------------------------------
    assign window_start = enable && !window_busy && !window_done;

    qpll_window #(.WIDTH(WIDTH)) window (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (window_start),
        .length (7'(WINDOW_CLK)),
        .total  (total),
        .busy   (window_busy),
        .done   (window_done),
        .count  (window_count)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            exact_run  <= '0;
            off_run    <= '0;
            last_count <= '0;
        end else if (!enable) begin
            exact_run <= '0;
            off_run   <= '0;
        end else if (window_done) begin
            last_count <= window_count;
            if (window_count == WIDTH'(WINDOW_COUNT)) begin
                off_run <= '0;
                if (exact_run != 2'(WINDOWS))
                    exact_run <= exact_run + 1'b1;
            end else begin
                exact_run <= '0;
                if (off_run != 2'(WINDOWS))
                    off_run <= off_run + 1'b1;
            end
        end
    end

    assign qualified = clean_run == RUN_BITS'(SAMPLES) && exact_run == 2'(WINDOWS);
    assign lost      = dirty >= RUN_BITS'(DIRTY_LIMIT) || off_run == 2'(WINDOWS);

endmodule
