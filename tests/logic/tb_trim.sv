// ---------------------------------------------------------------------------
// tb_trim.sv  qpll_trim alone around a sensor model
// ---------------------------------------------------------------------------
// Prints "step TIME_PS SEL ROT I Q IB QB" at every release of the sensor,
// "done TIME_PS" and one "result" line; plusargs set the skews and offsets.

`timescale 1ns / 1ps

module tb_trim;

    parameter int RESET_CLK  = 1;
    parameter int SETTLE_CLK = 4;
    parameter int VOTES      = 1;

    // ---------------------------------------------------------------------
    // Case settings
    // ---------------------------------------------------------------------
    real skew_ib_ps = 0.0;
    real skew_q_ps  = 0.0;
    real skew_qb_ps = 0.0;
    real lsb_ps     = 0.5;
    real offset0_ps = 0.0;       // windows 0 to 3, read as longer spacing
    real offset1_ps = 0.0;
    real offset2_ps = 0.0;
    real offset3_ps = 0.0;
    real settle_ns  = 10.0;
    real abort_ns   = -1.0;
    real end_ns     = 6000.0;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       start   = 1'b0;
    logic       abort   = 1'b0;
    logic       skew_hi = 1'b0;

    logic [4:0] trim_i, trim_q, trim_ib, trim_qb;
    logic [1:0] skew_rot, skew_sel;
    logic       skew_rst;
    logic       busy, done;
    logic [4:0] code_a, code_b, code_c;
    logic [4:0] pass_a0, pass_a1, pass_b0, pass_b1, pass_c0, pass_c1;
    logic [5:0] pass_rail;
    logic [3:0] bank_rail;

    qpll_trim #(
        .RESET_CLK  (RESET_CLK),
        .SETTLE_CLK (SETTLE_CLK),
        .VOTES      (VOTES)
    ) dut (.*);

    always #8 clk = !clk;

    // ---------------------------------------------------------------------
    // Sensor and comparator
    // ---------------------------------------------------------------------
    // Before it has settled the comparator gives the opposite of its right
    // decision, so a vote taken too early shows in the codes.
    real released_ns = 0.0;

    always @(negedge skew_rst) released_ns = $realtime;

    function automatic real margin_ps();
        real edges [4];
        real pairs [4];
        real windows [4];
        real offsets [4];
        offsets  = '{offset0_ps, offset1_ps, offset2_ps, offset3_ps};
        edges[0] = lsb_ps * trim_i;
        edges[1] = skew_q_ps + lsb_ps * trim_q;
        edges[2] = skew_ib_ps + lsb_ps * trim_ib;
        edges[3] = skew_qb_ps + lsb_ps * trim_qb;
        for (int k = 0; k < 4; k++)
            pairs[k] = edges[(k + 1) % 4] - edges[k];
        for (int g = 0; g < 4; g++)
            windows[g] = pairs[(g + skew_rot) % 4] + offsets[g];
        case (skew_sel)
            2'd0:    return windows[2] + windows[3] - windows[0] - windows[1];
            2'd1:    return windows[3] + windows[0] - windows[1] - windows[2];
            default: return windows[1] + windows[3] - windows[0] - windows[2];
        endcase
    endfunction

    always @(posedge clk) begin : comparator
        logic right;
        right = margin_ps() > 0.0;
        if (skew_rst || $realtime - released_ns < settle_ns)
            skew_hi <= #0.1 !right;
        else
            skew_hi <= #0.1 right;
    end

    // ---------------------------------------------------------------------
    // Records
    // ---------------------------------------------------------------------
    always @(negedge skew_rst)
        if (rst_n)
            $display("step %0t %0d %0d %0d %0d %0d %0d", $time, skew_sel, skew_rot,
                     trim_i, trim_q, trim_ib, trim_qb);

    always @(posedge clk)
        if (done)
            $display("done %0t", $time);

    initial begin
        void'($value$plusargs("skew_ib_ps=%f", skew_ib_ps));
        void'($value$plusargs("skew_q_ps=%f", skew_q_ps));
        void'($value$plusargs("skew_qb_ps=%f", skew_qb_ps));
        void'($value$plusargs("lsb_ps=%f", lsb_ps));
        void'($value$plusargs("offset0_ps=%f", offset0_ps));
        void'($value$plusargs("offset1_ps=%f", offset1_ps));
        void'($value$plusargs("offset2_ps=%f", offset2_ps));
        void'($value$plusargs("offset3_ps=%f", offset3_ps));
        void'($value$plusargs("settle_ns=%f", settle_ns));
        void'($value$plusargs("abort_ns=%f", abort_ns));
        void'($value$plusargs("end_ns=%f", end_ns));

        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        start <= #0.1 1'b1;
        @(posedge clk);
        start <= #0.1 1'b0;
        if (abort_ns > 0.0) begin
            #(abort_ns - $realtime);
            @(posedge clk);
            abort <= #0.1 1'b1;
            @(posedge clk);
            abort <= #0.1 1'b0;
        end
        #(end_ns - $realtime);
        $display("result %0d %0d %0d  %0d %0d %0d %0d %0d %0d  %0d %0d  %0d %0d %0d %0d  %0d %0d %0d %0d",
                 $signed(code_a), $signed(code_b), $signed(code_c),
                 $signed(pass_a0), $signed(pass_a1), $signed(pass_b0), $signed(pass_b1),
                 $signed(pass_c0), $signed(pass_c1), pass_rail, bank_rail,
                 trim_i, trim_q, trim_ib, trim_qb, skew_rst, skew_sel, skew_rot, busy);
        $finish;
    end

endmodule
