// Register block

module registers (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic [7:0] status,
    input  logic [5:0] band,
    input  logic [3:0] trim,
    input  logic [7:0] gain_change,
    input  logic [9:0] last_count,
    output logic [7:0] reg_rdata,
    output logic       enable,
    output logic [1:0] nsel_preset,
    output logic [5:0] band_preset,
    output logic [3:0] trim_preset,
    output logic       setting_write
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] NSEL = 4'h1;
    localparam logic [3:0] BAND_PRESET = 4'h2;
    localparam logic [3:0] TRIM_PRESET = 4'h3;
    localparam logic [3:0] STATUS = 4'h4;
    localparam logic [3:0] BAND = 4'h5;
    localparam logic [3:0] TRIM = 4'h6;
    localparam logic [3:0] GAIN_CHANGE = 4'h7;
    localparam logic [3:0] COUNT_LOW = 4'h8;
    localparam logic [3:0] COUNT_HIGH = 4'h9;

    // A write of a setting restarts the loop on the edge that takes it
    assign setting_write = reg_we && (reg_addr == NSEL || reg_addr == BAND_PRESET || reg_addr == TRIM_PRESET);

    // Writes
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            enable      <= 1'b1;
            nsel_preset <= 2'd2;
            band_preset <= 6'd32;
            trim_preset <= 4'd3;
        end else if (reg_we) begin
            case (reg_addr)
                CONTROL:     enable <= reg_wdata[0];
                NSEL:        nsel_preset <= reg_wdata[1:0];
                BAND_PRESET: band_preset <= reg_wdata[5:0];
                TRIM_PRESET: trim_preset <= reg_wdata[3:0];
                default: ;
            endcase
        end

    // Reads, registered on the reference clock
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                CONTROL:     reg_rdata <= {7'd0, enable};
                NSEL:        reg_rdata <= {6'd0, nsel_preset};
                BAND_PRESET: reg_rdata <= {2'd0, band_preset};
                TRIM_PRESET: reg_rdata <= {4'd0, trim_preset};
                STATUS:      reg_rdata <= status;
                BAND:        reg_rdata <= {2'd0, band};
                TRIM:        reg_rdata <= {4'd0, trim};
                GAIN_CHANGE: reg_rdata <= gain_change;
                COUNT_LOW:   reg_rdata <= last_count[7:0];
                COUNT_HIGH:  reg_rdata <= {6'd0, last_count[9:8]};
                default:     reg_rdata <= '0;
            endcase

endmodule
