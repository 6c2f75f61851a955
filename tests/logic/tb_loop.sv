// ---------------------------------------------------------------------------
// tb_loop.sv  qpll_ctrl around a sampled behavioural loop
// ---------------------------------------------------------------------------
// The loop is updated once a reference cycle and the oscillator phase every
// 20 ps. Plusargs shape each case; every change of an output is printed as
// "event TIME_PS NAME VALUE".

`timescale 1ns / 1ps

module tb_loop;

    // ---------------------------------------------------------------------
    // Case settings
    // ---------------------------------------------------------------------
    real  shift_hz    = 0.0;     // tuning table offset
    real  fine_hz     = 21.0e6;  // fine step of the table
    real  stop_hz     = 1.0e12;  // divider stops above this
    real  limit_ns    = 1.0e9;   // time from which cap_hz and floor_hz apply
    real  cap_hz      = 1.0e12;
    real  floor_hz    = 0.0;
    real  leak_a      = 0.0;     // into the filter from limit_ns on
    real  pump_scale  = 1.0;
    real  skew_ib_ps  = -2.33;   // Ib, Q and Qb edges against I, late positive
    real  skew_q_ps   = 1.71;
    real  skew_qb_ps  = 3.07;
    real  lsb_ps      = 0.5;
    real  offset_ps [4] = '{0.37, -0.21, 0.13, -0.29};
    real  settle_ns   = 10.0;    // rst fall to a right decision
    real  reset_ns    = -1.0;
    real  ref_stop_ns = -1.0;
    real  ref_back_ns = -1.0;    // the reference runs again from here
    real  end_ns      = 30000.0;
    int   control     = -1;      // written to the control register after reset
    int   band_set    = 4;
    int   fine_set    = 8;

    // ---------------------------------------------------------------------
    // Loop values
    // ---------------------------------------------------------------------
    localparam real F_TARGET = 8.0e9;
    localparam real T_REF    = 4.0e-9;
    localparam real ICP      = 120.0e-6;
    localparam real R        = 15.0e3;
    localparam real C1       = 50.0e-12;
    localparam real KVCO     = 250.0e6;
    localparam real VMID     = 0.6;
    localparam real VDD      = 1.2;
    localparam real WINDOW   = 250.0e-12;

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

    real  phase    = 0.0;    // fb cycles
    real  v_c1     = VMID;
    real  vctrl    = VMID;
    real  freq     = F_TARGET;
    real  error_s  = 0.0;
    real  pump_s   = 0.0;
    int   edges    = 0;
    int   ref_div  = 0;
    logic running  = 1'b1;

    qpll_ctrl dut (.*);

    // ---------------------------------------------------------------------
    // Oscillator
    // ---------------------------------------------------------------------
    function automatic real table_hz(input int b, input int f);
        return 8.6e9 - 150.0e6 * b - fine_hz * f + shift_hz;
    endfunction

    always #0.02 begin
        freq = table_hz(band, fine) + KVCO * (vctrl - VMID);
        if ($realtime >= limit_ns) begin
            if (freq > cap_hz)
                freq = cap_hz;
            if (freq < floor_hz)
                freq = floor_hz;
        end
        phase = phase + freq / 32.0 * 20.0e-12;
        if (freq < stop_hz)
            fb = (phase - $floor(phase)) < 0.5;
    end

    // ---------------------------------------------------------------------
    // Reference, detector, pump and filter
    // ---------------------------------------------------------------------
    always #2 begin
        running = !(ref_stop_ns >= 0.0 && $realtime >= ref_stop_ns
                    && !(ref_back_ns >= 0.0 && $realtime >= ref_back_ns));
        if (running && ($realtime / 4.0) == $floor($realtime / 4.0)) begin
            // A disabled detector starts from the nearest fb edge, and an
            // enabled one saturates at one cycle of error.
            edges   = pfd_en ? edges + 1 : $rtoi($floor(phase + 0.5));
            error_s = (edges - phase) * T_REF;
            pump_s  = error_s > T_REF ? T_REF : error_s < -T_REF ? -T_REF : error_s;
            if (pfd_en) begin
                v_c1   = v_c1 + pump_scale * ICP * pump_s / C1;
                vctrl  = v_c1 + R * pump_scale * ICP * pump_s / T_REF;
                pd_err = error_s > WINDOW || error_s < -WINDOW;
            end else begin
                pd_err = 1'b0;
            end
            if (hold) begin
                v_c1  = VMID;
                vctrl = VMID;
            end
            if ($realtime >= limit_ns)
                v_c1 = v_c1 + leak_a * T_REF / C1;
            if (v_c1 > VDD) v_c1 = VDD;
            if (v_c1 < 0.0) v_c1 = 0.0;
            if (vctrl > VDD) vctrl = VDD;
            if (vctrl < 0.0) vctrl = 0.0;
            ref_div = (ref_div + 1) % 4;
            if (ref_div == 0) clk = 1'b1;
            if (ref_div == 2) clk = 1'b0;
        end
    end

    // ---------------------------------------------------------------------
    // Skew sensor, clocked comparator
    // ---------------------------------------------------------------------
    // Window g in rotation r times phase g + r to phase g + r + 1. Before it
    // has settled the comparator gives the opposite of its right decision.
    real released_ns = 0.0;

    always @(negedge skew_rst) released_ns = $realtime;

    function automatic real margin_ps();
        real edges [4];
        real pairs [4];
        real windows [4];
        edges[0] = lsb_ps * trim_i;
        edges[1] = skew_q_ps + lsb_ps * trim_q;
        edges[2] = skew_ib_ps + lsb_ps * trim_ib;
        edges[3] = skew_qb_ps + lsb_ps * trim_qb;
        for (int k = 0; k < 4; k++)
            pairs[k] = edges[(k + 1) % 4] - edges[k];
        for (int g = 0; g < 4; g++)
            windows[g] = pairs[(g + skew_rot) % 4] + offset_ps[g];
        case (skew_sel)
            2'd0:    return windows[2] + windows[3] - windows[0] - windows[1];
            2'd1:    return windows[3] + windows[0] - windows[1] - windows[2];
            default: return windows[1] + windows[3] - windows[0] - windows[2];
        endcase
    endfunction

    always @(posedge clk) begin : sensor
        logic right;
        right = margin_ps() > 0.0;
        if (skew_rst || $realtime - released_ns < settle_ns)
            skew_hi <= !right;
        else
            skew_hi <= right;
    end

    // ---------------------------------------------------------------------
    // Events
    // ---------------------------------------------------------------------
    always @(band)     $display("event %0t band %0d", $time, band);
    always @(fine)     $display("event %0t fine %0d", $time, fine);
    always @(hold)     $display("event %0t hold %0d", $time, hold);
    always @(pfd_en)   $display("event %0t pfd_en %0d", $time, pfd_en);
    always @(locked)   $display("event %0t locked %0d", $time, locked);
    always @(lol)      $display("event %0t lol %0d", $time, lol);
    always @(cal_fail) $display("event %0t cal_fail %0d", $time, cal_fail);
    always @(trim_i)   $display("event %0t trim_i %0d", $time, trim_i);
    always @(trim_q)   $display("event %0t trim_q %0d", $time, trim_q);
    always @(trim_ib)  $display("event %0t trim_ib %0d", $time, trim_ib);
    always @(trim_qb)  $display("event %0t trim_qb %0d", $time, trim_qb);
    always @(skew_rot) $display("event %0t skew_rot %0d", $time, skew_rot);
    always @(skew_sel) $display("event %0t skew_sel %0d", $time, skew_sel);
    always @(skew_rst) $display("event %0t skew_rst %0d", $time, skew_rst);
    always @(reg_rdata) $display("event %0t status %0d", $time, reg_rdata);

    task automatic write(input logic [4:0] address, input logic [7:0] value);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
        reg_addr  = 5'h01;
    endtask

    initial begin
        void'($value$plusargs("shift_hz=%f", shift_hz));
        void'($value$plusargs("fine_hz=%f", fine_hz));
        void'($value$plusargs("stop_hz=%f", stop_hz));
        void'($value$plusargs("limit_ns=%f", limit_ns));
        void'($value$plusargs("cap_hz=%f", cap_hz));
        void'($value$plusargs("floor_hz=%f", floor_hz));
        void'($value$plusargs("leak_a=%f", leak_a));
        void'($value$plusargs("pump_scale=%f", pump_scale));
        void'($value$plusargs("skew_ib_ps=%f", skew_ib_ps));
        void'($value$plusargs("skew_q_ps=%f", skew_q_ps));
        void'($value$plusargs("skew_qb_ps=%f", skew_qb_ps));
        void'($value$plusargs("settle_ns=%f", settle_ns));
        void'($value$plusargs("reset_ns=%f", reset_ns));
        void'($value$plusargs("ref_stop_ns=%f", ref_stop_ns));
        void'($value$plusargs("ref_back_ns=%f", ref_back_ns));
        void'($value$plusargs("end_ns=%f", end_ns));
        void'($value$plusargs("control=%d", control));
        void'($value$plusargs("band=%d", band_set));
        void'($value$plusargs("fine=%d", fine_set));

        #1 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        if (control >= 0) begin
            write(5'h02, 8'(band_set));
            write(5'h03, 8'(fine_set));
            write(5'h00, 8'(control));
        end
        if (reset_ns > 0.0) begin
            #(reset_ns - $realtime);
            rst_n = 1'b0;
            #40 rst_n = 1'b1;
        end
        #(end_ns - $realtime);
        $display("end %0t", $time);
        $finish;
    end

endmodule
