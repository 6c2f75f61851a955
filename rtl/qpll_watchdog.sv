// ---------------------------------------------------------------------------
// qpll_watchdog.sv  lost-reference detector clocked by fb
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module qpll_watchdog #(
    parameter int LIMIT = 16
) (
    input  logic fb,
    input  logic fb_rst_n,
    input  logic clk_toggle,
    input  logic ack,
    output logic lost
);

    localparam int IDLE_BITS = $clog2(LIMIT + 1);

    logic [1:0]           toggle_sync;
    logic                 toggle_last;
    logic [1:0]           ack_sync;
    logic [IDLE_BITS-1:0] idle;

    // lost stays set until the clk domain has seen it, because a clk that
    // resumes would otherwise clear it before it could be read
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            toggle_sync <= '0;
            toggle_last <= 1'b0;
            ack_sync    <= '0;
            idle        <= '0;
            lost        <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[0], clk_toggle};
            toggle_last <= toggle_sync[1];
            ack_sync    <= {ack_sync[0], ack};

            if (toggle_sync[1] != toggle_last)
                idle <= '0;
            else if (idle != IDLE_BITS'(LIMIT))
                idle <= idle + 1'b1;

            if (idle == IDLE_BITS'(LIMIT))
                lost <= 1'b1;
            else if (ack_sync[1])
                lost <= 1'b0;
        end
    end

endmodule
