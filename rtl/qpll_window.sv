// ---------------------------------------------------------------------------
// qpll_window.sv  fb cycles counted over a window of clk
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module qpll_window #(
    parameter int WIDTH       = 10,
    parameter int LENGTH_BITS = 7
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [LENGTH_BITS-1:0] length,
    input  logic [WIDTH-1:0]       total,
    output logic                   busy,
    output logic                   done,
    output logic [WIDTH-1:0]       count
);

    logic [WIDTH-1:0]       first;
    logic [LENGTH_BITS-1:0] remaining;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first     <= '0;
            remaining <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                first     <= total;
                remaining <= length - 1'b1;
                busy      <= 1'b1;
            end else if (busy) begin
                if (remaining == '0) begin
                    count <= total - first;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end else begin
                    remaining <= remaining - 1'b1;
                end
            end
        end
    end

endmodule
