// Register file of four registers: a strobe and a mode bit, a 6-bit setting and two read-only words.
module pll_ctrl_registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic       start,
    output logic       trim_manual,
    output logic [5:0] trim_set,

    input  logic [1:0] status,
    input  logic [5:0] cp_trim
);

    // ADDRESSES
    localparam logic [1:0] CONTROL  = 2'h0;
    localparam logic [1:0] TRIM_SET = 2'h1;
    localparam logic [1:0] STATUS   = 2'h2;
    localparam logic [1:0] TRIM     = 2'h3;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start       <= 1'b0;
            trim_manual <= 1'b0;
            trim_set    <= 6'd16;
        end else begin
            start <= reg_we && reg_addr == CONTROL && reg_wdata[0];

            if (reg_we) begin
                case (reg_addr)
                    CONTROL:  trim_manual <= reg_wdata[2];
                    TRIM_SET: trim_set    <= reg_wdata[5:0];
                    default: ;
                endcase
            end
        end
    end

    // READ-BACK
    always @* begin
        case (reg_addr)
            CONTROL:  reg_rdata = {5'b0, trim_manual, 2'b0};
            TRIM_SET: reg_rdata = {2'b0, trim_set};
            STATUS:   reg_rdata = {6'b0, status};
            TRIM:     reg_rdata = {2'b0, cp_trim};
            default:  reg_rdata = 8'h00;
        endcase
    end

endmodule
