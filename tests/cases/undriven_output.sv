// pll_ctrl's ports with every output held at a constant except mon_swap, which nothing drives.
module undriven_output (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  logic       pfd_up,
    input  logic       pfd_dn,
    input  logic       ref_late,
    input  logic       fb_late,
    input  logic       mon_out,
    output logic [3:0] band,
    output logic [3:0] cp_trim,
    output logic       cp_en,
    output logic       pfd_hold,
    output logic       \force ,
    output logic [4:0] ladder_code,
    output logic [1:0] trim_tap,
    output logic       vco_en,
    output logic       mon_en,
    output logic [1:0] mon_chop,
    output logic       mon_test,
    output wire        mon_swap,
    output logic       mon_clk,
    output logic       lock,
    output logic       loss_of_lock
);

    assign reg_rdata    = 8'h00;
    assign band         = 4'd9;
    assign cp_trim      = 4'd4;
    assign cp_en        = 1'b0;
    assign pfd_hold     = 1'b1;
    assign \force       = 1'b1;
    assign ladder_code  = 5'd16;
    assign trim_tap     = 2'd0;
    assign vco_en       = 1'b1;
    assign mon_en       = 1'b0;
    assign mon_chop     = 2'd0;
    assign mon_test     = 1'b0;
    assign mon_clk      = 1'b0;
    assign lock         = 1'b0;
    assign loss_of_lock = 1'b0;

endmodule
