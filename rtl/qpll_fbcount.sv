// ---------------------------------------------------------------------------
// qpll_fbcount.sv  free-running fb cycle count, read on clk
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module qpll_fbcount #(
    parameter int WIDTH = 10
) (
    input  logic             fb,
    input  logic             fb_rst_n,
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] total,
    output logic [WIDTH-1:0] total_rise
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] decoded;
    logic [WIDTH-1:0] rise_binary;
    logic [WIDTH-1:0] rise_binary_next;
    logic [WIDTH-1:0] rise_gray;
    logic [WIDTH-1:0] rise_meta;
    logic [WIDTH-1:0] rise_sync;
    logic [WIDTH-1:0] rise_decoded;

    // fb domain
    // The count advances on the falling edge of fb. In lock the rising
    // edges of fb and clk coincide, and this keeps the Gray code still for
    // half an fb period around every clk edge, so that a window count is
    // exact rather than one off at random.
    assign binary_next = binary + 1'b1;

    always_ff @(negedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // The search counts the rising edges as well, which halves its count's
    // step for the same window. In lock these change at the clk edges, so
    // only the falling count is exact there.
    assign rise_binary_next = rise_binary + 1'b1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            rise_binary <= '0;
            rise_gray   <= '0;
        end else begin
            rise_binary <= rise_binary_next;
            rise_gray   <= rise_binary_next ^ (rise_binary_next >> 1);
        end
    end

    // clk domain
    function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = code[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            value[i] = value[i+1] ^ code[i];
        return value;
    endfunction

    assign decoded      = to_binary(gray_sync);
    assign rise_decoded = to_binary(rise_sync);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            total      <= '0;
            rise_meta  <= '0;
            rise_sync  <= '0;
            total_rise <= '0;
        end else begin
            gray_meta  <= gray;
            gray_sync  <= gray_meta;
            total      <= decoded;
            rise_meta  <= rise_gray;
            rise_sync  <= rise_meta;
            total_rise <= rise_decoded;
        end
    end

endmodule
