// ---------------------------------------------------------------------------
// qpll_regs.sv  register port on clk
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module qpll_regs #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [4:0]       addr,
    input  logic [7:0]       wdata,
    input  logic             we,
    output logic [7:0]       rdata,

    // control
    output logic             restart_en,
    output logic             recal,
    output logic             override_en,
    output logic             trim_en,
    output logic [2:0]       band_override,
    output logic [3:0]       fine_override,
    output logic             lol_clear,
    output logic             ref_lost_clear,

    // status and readback
    input  logic [7:0]       status,
    input  logic [2:0]       band,
    input  logic [3:0]       fine,
    input  logic [4:0]       trim_i,
    input  logic [4:0]       trim_q,
    input  logic [4:0]       trim_ib,
    input  logic [4:0]       trim_qb,
    input  logic [1:0]       skew_rot,
    input  logic [1:0]       skew_sel,
    input  logic             skew_rst,
    input  logic [4:0]       code_a,
    input  logic [4:0]       code_b,
    input  logic [4:0]       code_c,
    input  logic [4:0]       pass_a0,
    input  logic [4:0]       pass_a1,
    input  logic [4:0]       pass_b0,
    input  logic [4:0]       pass_b1,
    input  logic [4:0]       pass_c0,
    input  logic [4:0]       pass_c1,
    input  logic [5:0]       pass_rail,
    input  logic [3:0]       bank_rail,
    input  logic [WIDTH-1:0] last_count,
    input  logic [2:0]       state
);

    // ---------------------------------------------------------------------
    // Map
    // ---------------------------------------------------------------------
    localparam logic [4:0] CONTROL   = 5'h00;
    localparam logic [4:0] STATUS    = 5'h01;
    localparam logic [4:0] BAND_OVR  = 5'h02;
    localparam logic [4:0] FINE_OVR  = 5'h03;
    localparam logic [4:0] CODES     = 5'h04;
    localparam logic [4:0] TRIM_A    = 5'h05;
    localparam logic [4:0] TRIM_B    = 5'h06;
    localparam logic [4:0] TRIM_C    = 5'h07;
    localparam logic [4:0] COUNT_LO  = 5'h08;
    localparam logic [4:0] COUNT_HI  = 5'h09;
    localparam logic [4:0] SEQUENCER = 5'h0A;
    localparam logic [4:0] PASS_A0   = 5'h0B;
    localparam logic [4:0] PASS_A1   = 5'h0C;
    localparam logic [4:0] PASS_B0   = 5'h0D;
    localparam logic [4:0] PASS_B1   = 5'h0E;
    localparam logic [4:0] PASS_C0   = 5'h0F;
    localparam logic [4:0] PASS_C1   = 5'h10;
    localparam logic [4:0] PASS_RAIL = 5'h11;
    localparam logic [4:0] BANK_RAIL = 5'h12;
    localparam logic [4:0] BANK_I    = 5'h13;
    localparam logic [4:0] BANK_Q    = 5'h14;
    localparam logic [4:0] BANK_IB   = 5'h15;
    localparam logic [4:0] BANK_QB   = 5'h16;
    localparam logic [4:0] SENSOR    = 5'h17;

    logic [15:0] count_wide;

    assign count_wide = 16'(last_count);

    // ---------------------------------------------------------------------
    // Writes
    // ---------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart_en     <= 1'b1;
            recal          <= 1'b0;
            override_en    <= 1'b0;
            trim_en        <= 1'b1;
            band_override  <= 3'd4;
            fine_override  <= 4'd8;
            lol_clear      <= 1'b0;
            ref_lost_clear <= 1'b0;
        end else begin
            recal          <= 1'b0;
            lol_clear      <= 1'b0;
            ref_lost_clear <= 1'b0;
            if (we) begin
                case (addr)
                    CONTROL: begin
                        restart_en  <= wdata[0];
                        recal       <= wdata[1];
                        override_en <= wdata[2];
                        trim_en     <= wdata[3];
                    end
                    STATUS: begin
                        lol_clear      <= wdata[1];
                        ref_lost_clear <= wdata[6];
                    end
                    BAND_OVR: band_override <= wdata[2:0];
                    FINE_OVR: fine_override <= wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // ---------------------------------------------------------------------
    // Reads
    // ---------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CONTROL:   rdata <= {4'd0, trim_en, override_en, 1'b0, restart_en};
                STATUS:    rdata <= status;
                BAND_OVR:  rdata <= {5'd0, band_override};
                FINE_OVR:  rdata <= {4'd0, fine_override};
                CODES:     rdata <= {1'b0, band, fine};
                TRIM_A:    rdata <= {{3{code_a[4]}}, code_a};
                TRIM_B:    rdata <= {{3{code_b[4]}}, code_b};
                TRIM_C:    rdata <= {{3{code_c[4]}}, code_c};
                COUNT_LO:  rdata <= count_wide[7:0];
                COUNT_HI:  rdata <= count_wide[15:8];
                SEQUENCER: rdata <= {5'd0, state};
                PASS_A0:   rdata <= {{3{pass_a0[4]}}, pass_a0};
                PASS_A1:   rdata <= {{3{pass_a1[4]}}, pass_a1};
                PASS_B0:   rdata <= {{3{pass_b0[4]}}, pass_b0};
                PASS_B1:   rdata <= {{3{pass_b1[4]}}, pass_b1};
                PASS_C0:   rdata <= {{3{pass_c0[4]}}, pass_c0};
                PASS_C1:   rdata <= {{3{pass_c1[4]}}, pass_c1};
                PASS_RAIL: rdata <= {2'd0, pass_rail};
                BANK_RAIL: rdata <= {4'd0, bank_rail};
                BANK_I:    rdata <= {3'd0, trim_i};
                BANK_Q:    rdata <= {3'd0, trim_q};
                BANK_IB:   rdata <= {3'd0, trim_ib};
                BANK_QB:   rdata <= {3'd0, trim_qb};
                SENSOR:    rdata <= {3'd0, skew_rst, skew_sel, skew_rot};
                default:   rdata <= '0;
            endcase
        end
    end

endmodule
