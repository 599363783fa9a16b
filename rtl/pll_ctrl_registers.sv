// Register file of the controller, written and read on ref_clk.
module pll_ctrl_registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic       start,
    output logic       monitor_start,
    output logic       self_test_start,
    output logic       band_manual,
    output logic       trim_manual,
    output logic       code_manual,
    output logic [3:0] band_set,
    output logic [5:0] trim_set,
    output logic [4:0] code_set,
    output logic [7:0] trim_target,
    output logic [7:0] band_guard,

    input  logic [5:0] status,
    input  logic [4:0] error_cause,
    input  logic [3:0] band,
    input  logic [5:0] cp_trim,
    input  logic [9:0] count_low,
    input  logic [9:0] count_high,
    input  logic [6:0] monitor_reading,
    input  logic [4:0] ladder_code,
    input  logic [6:0] self_test
);

    // ADDRESSES
    localparam logic [3:0] CONTROL     = 4'h0;
    localparam logic [3:0] BAND_SET    = 4'h1;
    localparam logic [3:0] TRIM_SET    = 4'h2;
    localparam logic [3:0] CODE_SET    = 4'h3;
    localparam logic [3:0] TRIM_TARGET = 4'h4;
    localparam logic [3:0] BAND_GUARD  = 4'h5;
    localparam logic [3:0] STATUS      = 4'h6;
    localparam logic [3:0] CAL_ERROR   = 4'h7;
    localparam logic [3:0] BAND        = 4'h8;
    localparam logic [3:0] COUNT_LOW   = 4'h9;
    localparam logic [3:0] COUNT_HIGH  = 4'hA;
    localparam logic [3:0] COUNT_MSB   = 4'hB;
    localparam logic [3:0] MONITOR     = 4'hC;
    localparam logic [3:0] CODE        = 4'hD;
    localparam logic [3:0] TRIM        = 4'hE;
    localparam logic [3:0] SELF_TEST   = 4'hF;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start           <= 1'b0;
            monitor_start   <= 1'b0;
            self_test_start <= 1'b0;
            band_manual     <= 1'b0;
            trim_manual     <= 1'b0;
            code_manual     <= 1'b0;
            band_set        <= 4'h8;
            trim_set        <= 6'd16;
            code_set        <= 5'h10;
            trim_target     <= 8'd212;
            band_guard      <= 8'd4;
        end else begin
            start           <= reg_we && reg_addr == CONTROL && reg_wdata[0];
            monitor_start   <= reg_we && reg_addr == CONTROL && reg_wdata[4];
            self_test_start <= reg_we && reg_addr == CONTROL && reg_wdata[5];

            if (reg_we) begin
                case (reg_addr)
                    CONTROL: begin
                        band_manual <= reg_wdata[1];
                        trim_manual <= reg_wdata[2];
                        code_manual <= reg_wdata[3];
                    end
                    BAND_SET:    band_set    <= reg_wdata[3:0];
                    TRIM_SET:    trim_set    <= reg_wdata[5:0];
                    CODE_SET:    code_set    <= reg_wdata[4:0];
                    TRIM_TARGET: trim_target <= reg_wdata;
                    BAND_GUARD:  band_guard  <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // READ-BACK
    always @* begin
        case (reg_addr)
            CONTROL:     reg_rdata = {4'b0, code_manual, trim_manual, band_manual, 1'b0};
            BAND_SET:    reg_rdata = {4'b0, band_set};
            TRIM_SET:    reg_rdata = {2'b0, trim_set};
            CODE_SET:    reg_rdata = {3'b0, code_set};
            TRIM_TARGET: reg_rdata = trim_target;
            BAND_GUARD:  reg_rdata = band_guard;
            STATUS:      reg_rdata = {2'b0, status};
            CAL_ERROR:   reg_rdata = {3'b0, error_cause};
            BAND:        reg_rdata = {4'b0, band};
            COUNT_LOW:   reg_rdata = count_low[7:0];
            COUNT_HIGH:  reg_rdata = count_high[7:0];
            COUNT_MSB:   reg_rdata = {4'b0, count_high[9:8], count_low[9:8]};
            MONITOR:     reg_rdata = {1'b0, monitor_reading};
            CODE:        reg_rdata = {3'b0, ladder_code};
            TRIM:        reg_rdata = {2'b0, cp_trim};
            SELF_TEST:   reg_rdata = {1'b0, self_test};
            default:     reg_rdata = 8'h00;
        endcase
    end

endmodule
