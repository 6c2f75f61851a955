// ---------------------------------------------------------------------------
// tb_reset.sv  unknown outputs of qpll_ctrl after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

    logic       clk       = 1'b0;
    logic       rst_n     = 1'b1;
    logic       fb        = 1'b0;
    logic       skew_hi   = 1'b0;
    logic       pd_err    = 1'b0;
    logic [4:0] reg_addr  = 5'h01;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we    = 1'b0;

    logic [2:0] band;
    logic [3:0] fine;
    logic       hold;
    logic       pfd_en;
    logic       bias_en;
    logic [4:0] trim_i;
    logic [4:0] trim_q;
    logic [4:0] trim_ib;
    logic [4:0] trim_qb;
    logic [1:0] skew_rot;
    logic [1:0] skew_sel;
    logic       skew_rst;
    logic       locked;
    logic       lol;
    logic       cal_fail;
    logic [7:0] reg_rdata;

    logic [45:0] outputs;
    logic [45:0] unknown = '0;
    logic        watching = 1'b0;
    int          count;

    qpll_ctrl dut (.*);

    assign outputs = {band, fine, hold, pfd_en, bias_en, trim_i, trim_q, trim_ib, trim_qb,
                      skew_rot, skew_sel, skew_rst, locked, lol, cal_fail, reg_rdata};

    // ref/4 and a free-running fb
    always #8 clk = !clk;
    always #2 fb = !fb;

    // every output bit checked at both clk edges once reset has been applied
    always @(clk) begin
        if (watching) begin
            for (int i = 0; i < 46; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
        end
    end

    initial begin
        #3 rst_n = 1'b0;
        #1 watching = 1'b1;
        #200 rst_n = 1'b1;

        // every register read once, then the search runs on
        repeat (20) @(posedge clk);
        for (int address = 0; address < 32; address++) begin
            @(negedge clk) reg_addr = 5'(address);
            @(posedge clk);
        end
        @(negedge clk) reg_addr = 5'h01;
        repeat (3000) @(posedge clk);

        // reset again in mid-sequence
        #3 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        repeat (200) @(posedge clk);

        count = 0;
        for (int i = 0; i < 46; i++)
            count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
