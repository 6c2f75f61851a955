// ---------------------------------------------------------------------------
// qpll_ctrl.sv  qpll control logic, top level
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module qpll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       skew_hi,
    input  logic       pd_err,
    input  logic [4:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [2:0] band,
    output logic [3:0] fine,
    output logic       hold,
    output logic       pfd_en,
    output logic       bias_en,
    output logic [4:0] trim_i,
    output logic [4:0] trim_q,
    output logic [4:0] trim_ib,
    output logic [4:0] trim_qb,
    output logic [1:0] skew_rot,
    output logic [1:0] skew_sel,
    output logic       skew_rst,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail,
    output logic [7:0] reg_rdata
);

    localparam int WIDTH = 10;

    logic             clk_rst_n;
    logic             fb_rst_n;
    logic             pd_err_sync;
    logic [WIDTH-1:0] total;
    logic [WIDTH-1:0] total_rise;

    logic             clk_toggle;
    logic             ref_lost;
    logic             ref_lost_sync;
    logic             ref_lost_ack;

    logic             restart_en;
    logic             recal;
    logic             override_en;
    logic             trim_en;
    logic [2:0]       band_override;
    logic [3:0]       fine_override;
    logic             lol_clear;
    logic             ref_lost_clear;

    logic             search_start;
    logic             search_abort;
    logic             search_busy;
    logic             search_done;
    logic             search_fail;
    logic [2:0]       search_band;
    logic [3:0]       search_fine;
    logic [WIDTH:0]   search_count;

    logic             lock_enable;
    logic             qualified;
    logic             lost;
    logic [WIDTH-1:0] lock_count;

    logic             trim_start;
    logic             trim_abort;
    logic             trim_done;
    logic [4:0]       code_a;
    logic [4:0]       code_b;
    logic [4:0]       code_c;
    logic [4:0]       pass_a0;
    logic [4:0]       pass_a1;
    logic [4:0]       pass_b0;
    logic [4:0]       pass_b1;
    logic [4:0]       pass_c0;
    logic [4:0]       pass_c1;
    logic [5:0]       pass_rail;
    logic [3:0]       bank_rail;

    logic             seq_locked;
    logic             seq_lol;
    logic             trimmed;
    logic             ref_lost_seen;
    logic [2:0]       state;
    logic [7:0]       status;
    logic [WIDTH-1:0] last_count;

    // ---------------------------------------------------------------------
    // Resets and synchronisers
    // ---------------------------------------------------------------------
    qpll_reset_sync clk_reset (.clk(clk), .rst_n(rst_n), .rst_sync_n(clk_rst_n));
    qpll_reset_sync fb_reset  (.clk(fb),  .rst_n(rst_n), .rst_sync_n(fb_rst_n));

    // skew_hi has its own synchroniser inside the trim
    qpll_sync detector_sync (.clk(clk), .rst_n(clk_rst_n), .d(pd_err), .q(pd_err_sync));

    // ---------------------------------------------------------------------
    // fb count and reference watchdog
    // ---------------------------------------------------------------------
    qpll_fbcount #(.WIDTH(WIDTH)) counter (
        .fb         (fb),
        .fb_rst_n   (fb_rst_n),
        .clk        (clk),
        .rst_n      (clk_rst_n),
        .total      (total),
        .total_rise (total_rise)
    );

    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n)
            clk_toggle <= 1'b0;
        else
            clk_toggle <= !clk_toggle;
    end

    qpll_watchdog watchdog (
        .fb         (fb),
        .fb_rst_n   (fb_rst_n),
        .clk_toggle (clk_toggle),
        .ack        (ref_lost_ack),
        .lost       (ref_lost)
    );

    qpll_sync lost_sync (.clk(clk), .rst_n(clk_rst_n), .d(ref_lost), .q(ref_lost_sync));

    // ---------------------------------------------------------------------
    // Sequencer and its engines
    // ---------------------------------------------------------------------
    qpll_search #(.WIDTH(WIDTH)) search (
        .clk        (clk),
        .rst_n      (clk_rst_n),
        .start      (search_start),
        .abort      (search_abort),
        .total      (total),
        .total_rise (total_rise),
        .band       (search_band),
        .fine       (search_fine),
        .busy       (search_busy),
        .done       (search_done),
        .fail       (search_fail),
        .last_count (search_count)
    );

    qpll_lockdet #(.WIDTH(WIDTH)) lockdet (
        .clk        (clk),
        .rst_n      (clk_rst_n),
        .enable     (lock_enable),
        .pd_err     (pd_err_sync),
        .total      (total),
        .qualified  (qualified),
        .lost       (lost),
        .last_count (lock_count)
    );

    qpll_trim trimmer (
        .clk       (clk),
        .rst_n     (clk_rst_n),
        .start     (trim_start),
        .abort     (trim_abort),
        .skew_hi   (skew_hi),
        .trim_i    (trim_i),
        .trim_q    (trim_q),
        .trim_ib   (trim_ib),
        .trim_qb   (trim_qb),
        .skew_rot  (skew_rot),
        .skew_sel  (skew_sel),
        .skew_rst  (skew_rst),
        .busy      (),
        .done      (trim_done),
        .code_a    (code_a),
        .code_b    (code_b),
        .code_c    (code_c),
        .pass_a0   (pass_a0),
        .pass_a1   (pass_a1),
        .pass_b0   (pass_b0),
        .pass_b1   (pass_b1),
        .pass_c0   (pass_c0),
        .pass_c1   (pass_c1),
        .pass_rail (pass_rail),
        .bank_rail (bank_rail)
    );

    qpll_seq seq (
        .clk            (clk),
        .rst_n          (clk_rst_n),
        .restart_en     (restart_en),
        .recal          (recal),
        .override_en    (override_en),
        .trim_en        (trim_en),
        .band_override  (band_override),
        .fine_override  (fine_override),
        .lol_clear      (lol_clear),
        .ref_lost_clear (ref_lost_clear),
        .ref_lost       (ref_lost_sync),
        .search_start   (search_start),
        .search_abort   (search_abort),
        .search_done    (search_done),
        .search_fail    (search_fail),
        .search_band    (search_band),
        .search_fine    (search_fine),
        .lock_enable    (lock_enable),
        .qualified      (qualified),
        .lost           (lost),
        .trim_start     (trim_start),
        .trim_abort     (trim_abort),
        .trim_done      (trim_done),
        .band           (band),
        .fine           (fine),
        .hold           (hold),
        .pfd_en         (pfd_en),
        .bias_en        (bias_en),
        .locked         (seq_locked),
        .lol            (seq_lol),
        .cal_fail       (cal_fail),
        .trimmed        (trimmed),
        .ref_lost_seen  (ref_lost_seen),
        .ref_lost_ack   (ref_lost_ack),
        .state          (state)
    );

    // ---------------------------------------------------------------------
    // Status and registers
    // ---------------------------------------------------------------------
    // The watchdog acts on locked and lol without clk, which has stopped,
    // and lets go of them only once the sequencer has acknowledged.
    assign locked = seq_locked && !ref_lost;
    assign lol    = seq_lol || ref_lost;

    // The register read takes the watchdog through its synchroniser, since
    // ref_lost comes from the fb domain.
    assign status     = {search_busy, ref_lost_seen, |bank_rail, |pass_rail, trimmed, cal_fail,
                         seq_lol || ref_lost_sync, seq_locked && !ref_lost_sync};
    assign last_count = lock_enable ? lock_count : search_count[WIDTH:1];

    qpll_regs #(.WIDTH(WIDTH)) regs (
        .clk            (clk),
        .rst_n          (clk_rst_n),
        .addr           (reg_addr),
        .wdata          (reg_wdata),
        .we             (reg_we),
        .rdata          (reg_rdata),
        .restart_en     (restart_en),
        .recal          (recal),
        .override_en    (override_en),
        .trim_en        (trim_en),
        .band_override  (band_override),
        .fine_override  (fine_override),
        .lol_clear      (lol_clear),
        .ref_lost_clear (ref_lost_clear),
        .status         (status),
        .band           (band),
        .fine           (fine),
        .trim_i         (trim_i),
        .trim_q         (trim_q),
        .trim_ib        (trim_ib),
        .trim_qb        (trim_qb),
        .skew_rot       (skew_rot),
        .skew_sel       (skew_sel),
        .skew_rst       (skew_rst),
        .code_a         (code_a),
        .code_b         (code_b),
        .code_c         (code_c),
        .pass_a0        (pass_a0),
        .pass_a1        (pass_a1),
        .pass_b0        (pass_b0),
        .pass_b1        (pass_b1),
        .pass_c0        (pass_c0),
        .pass_c1        (pass_c1),
        .pass_rail      (pass_rail),
        .bank_rail      (bank_rail),
        .last_count     (last_count),
        .state          (state)
    );

endmodule
