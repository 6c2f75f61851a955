// ---------------------------------------------------------------------------
// tb_search.sv  band search of qpll_ctrl over shifted tuning tables
// ---------------------------------------------------------------------------
// fb is the tabled frequency at the current band and settling fine code,
// divided by 32. One search runs from reset for each shift, and each prints
// "search SHIFT_HZ BAND FINE CAL_FAIL END_NS REPEATED CONFIRMED CODES".
// With cap_hz the oscillator is held below it once the coarse bits are
// decided, which drives the search down its longest path.

`timescale 1ns / 1ps

module tb_search;

    // ---------------------------------------------------------------------
    // Settings
    // ---------------------------------------------------------------------
    string table_path;
    real   first_hz  = -150.0e6;
    real   step_hz   = 5.0e6;
    int    shifts    = 61;
    real   settle_ns = 420.0;     // DAC full-scale step to half a code
    real   limit_ns  = 40000.0;   // a search that takes longer is a failure
    real   cap_hz    = 0.0;

    real   table_hz [0:7][0:15];
    real   shift_hz  = 0.0;
    real   tau_ns;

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

    qpll_ctrl dut (.*);

    always #8 clk = !clk;

    // ---------------------------------------------------------------------
    // Oscillator and divider
    // ---------------------------------------------------------------------
    // The fine level relaxes towards the code like the DAC into vfine, and
    // the frequency is interpolated between the tabled codes.
    real level = 8.0;
    real edge_ns = 0.0;
    int  codes_seen = 0;

    function automatic real frequency(input int b, input real f);
        int  low;
        real part;
        real hz;
        low  = $rtoi($floor(f));
        if (low > 14) low = 14;
        if (low < 0) low = 0;
        part = f - low;
        hz   = table_hz[b][low] + part * (table_hz[b][low + 1] - table_hz[b][low]) + shift_hz;
        if (cap_hz > 0.0 && hold && dut.search.phase != 0 && hz > cap_hz)
            hz = cap_hz;
        return hz;
    endfunction

    initial begin
        real half;
        #0.7;
        edge_ns = $realtime;
        forever begin
            if ($isunknown(band) || $isunknown(fine)) begin
                half = 2.0;
            end else begin
                half  = 16.0e9 / frequency(band, level);
                level = fine + (level - fine) * $exp(-half / tau_ns);
            end
            edge_ns = edge_ns + half;
            #(edge_ns - $realtime);
            fb = !fb;
        end
    end

    always @(band or fine) codes_seen = codes_seen + 1;

    // ---------------------------------------------------------------------
    // Table
    // ---------------------------------------------------------------------
    task automatic read_table;
        int  file;
        int  got;
        int  b;
        int  f;
        real hz;
        int  seen [0:7][0:15];
        file = $fopen(table_path, "r");
        if (file == 0) begin
            $display("error cannot open %s", table_path);
            $finish;
        end
        foreach (seen[i, j]) seen[i][j] = 0;
        for (int line = 0; line < 128; line++) begin
            got = $fscanf(file, "%d %d %f\n", b, f, hz);
            if (got != 3 || b < 0 || b > 7 || f < 0 || f > 15 || !(hz > 1.0e9)) begin
                $display("error unreadable table line %0d", line + 1);
                $finish;
            end
            table_hz[b][f] = hz;
            seen[b][f] = 1;
        end
        foreach (seen[i, j])
            if (!seen[i][j]) begin
                $display("error code %0d %0d missing from the table", i, j);
                $finish;
            end
        $fclose(file);
    endtask

    // ---------------------------------------------------------------------
    // Searches
    // ---------------------------------------------------------------------
    initial begin
        real start_ns;
        real end_ns;
        if (!$value$plusargs("table=%s", table_path)) begin
            $display("error no table given");
            $finish;
        end
        void'($value$plusargs("first_hz=%f", first_hz));
        void'($value$plusargs("step_hz=%f", step_hz));
        void'($value$plusargs("shifts=%d", shifts));
        void'($value$plusargs("settle_ns=%f", settle_ns));
        void'($value$plusargs("cap_hz=%f", cap_hz));
        tau_ns = settle_ns / $ln(30.0);
        read_table();

        for (int run = 0; run < shifts; run++) begin
            shift_hz = first_hz + run * step_hz;
            #3 rst_n = 1'b0;
            #40 rst_n = 1'b1;
            start_ns   = $realtime;
            codes_seen = 0;
            fork : wait_end
                wait (hold === 1'b0 || cal_fail === 1'b1);
                #(limit_ns);
            join_any
            disable wait_end;
            end_ns = $realtime - start_ns;
            #20;
            if ($isunknown({band, fine, hold, cal_fail}))
                $display("unknown run %0d", run);
            else if (end_ns >= limit_ns)
                $display("timeout run %0d", run);
            $display("search %0.0f %0d %0d %0d %0.1f %0d %0d %0d", shift_hz, band, fine, cal_fail,
                     end_ns, dut.search.repeated, dut.search.confirmed, codes_seen);
        end
        $display("done %0d", shifts);
        $finish;
    end

endmodule
