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
    real  skew_deg    = 3.0;
    real  offset_deg  = 1.0;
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
    logic [3:0] reg_addr  = 4'h1;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we    = 1'b0;

    logic [2:0] band;
    logic [3:0] fine;
    logic       hold;
    logic       pfd_en;
    logic       bias_en;
    logic [4:0] trim;
    logic       chop;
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
    always @(posedge clk) begin : sensor
        real residual;
        int  effective;
        effective = trim[3:0] - 15 * trim[4];
        residual  = skew_deg - 0.5 * effective;
        if (skew_rst)
            skew_hi <= 1'b0;
        else
            skew_hi <= (chop ? -residual : residual) + offset_deg > 0.0;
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
    always @(trim)     $display("event %0t trim %0d", $time, $signed(trim));
    always @(chop)     $display("event %0t chop %0d", $time, chop);
    always @(reg_rdata) $display("event %0t status %0d", $time, reg_rdata);

    task automatic write(input logic [3:0] address, input logic [7:0] value);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
        reg_addr  = 4'h1;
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
        void'($value$plusargs("skew_deg=%f", skew_deg));
        void'($value$plusargs("offset_deg=%f", offset_deg));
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
            write(4'h2, 8'(band_set));
            write(4'h3, 8'(fine_set));
            write(4'h0, 8'(control));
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
