// ---------------------------------------------------------------------------
// qpll_regs.sv  register port on clk
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module qpll_regs #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [3:0]       addr,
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
    input  logic [4:0]       trim,
    input  logic             chop,
    input  logic [4:0]       code0,
    input  logic [4:0]       code1,
    input  logic [WIDTH-1:0] last_count,
    input  logic [2:0]       state
);

    // ---------------------------------------------------------------------
    // Map
    // ---------------------------------------------------------------------
    localparam logic [3:0] CONTROL    = 4'h0;
    localparam logic [3:0] STATUS     = 4'h1;
    localparam logic [3:0] BAND_OVR   = 4'h2;
    localparam logic [3:0] FINE_OVR   = 4'h3;
    localparam logic [3:0] CODES      = 4'h4;
    localparam logic [3:0] TRIM       = 4'h5;
    localparam logic [3:0] TRIM_PASS0 = 4'h6;
    localparam logic [3:0] TRIM_PASS1 = 4'h7;
    localparam logic [3:0] COUNT_LO   = 4'h8;
    localparam logic [3:0] COUNT_HI   = 4'h9;
    localparam logic [3:0] SEQUENCER  = 4'hA;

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
                CONTROL:    rdata <= {4'd0, trim_en, override_en, 1'b0, restart_en};
                STATUS:     rdata <= status;
                BAND_OVR:   rdata <= {5'd0, band_override};
                FINE_OVR:   rdata <= {4'd0, fine_override};
                CODES:      rdata <= {1'b0, band, fine};
                TRIM:       rdata <= {chop, 2'd0, trim};
                TRIM_PASS0: rdata <= {3'd0, code0};
                TRIM_PASS1: rdata <= {3'd0, code1};
                COUNT_LO:   rdata <= count_wide[7:0];
                COUNT_HI:   rdata <= count_wide[15:8];
                SEQUENCER:  rdata <= {5'd0, state};
                default:    rdata <= '0;
            endcase
        end
    end

endmodule
