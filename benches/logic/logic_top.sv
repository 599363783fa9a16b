// Bench top: pll_ctrl with every input a variable that cocotb drives.
`timescale 1ns/1fs
`ifndef DUT
`define DUT pll_ctrl
`endif

module logic_top;

    logic       ref_clk;
    logic       fb_clk;
    logic       rst_n;
    logic       reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       pfd_up;
    logic       pfd_dn;
    logic       ref_late;
    logic       fb_late;
    logic       mon_out;

    wire  [7:0] reg_rdata;
    wire  [3:0] band;
    wire  [5:0] cp_trim;
    wire        cp_en;
    wire        pfd_hold;
    wire        \force ;
    wire  [4:0] ladder_code;
    wire  [1:0] trim_tap;
    wire        vco_en;
    wire        mon_en;
    wire  [1:0] mon_chop;
    wire        mon_test;
    wire        mon_swap;
    wire        mon_clk;
    wire        lock;
    wire        loss_of_lock;

    `DUT dut (
        .ref_clk      (ref_clk),
        .fb_clk       (fb_clk),
        .rst_n        (rst_n),
        .reg_we       (reg_we),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_rdata    (reg_rdata),
        .pfd_up       (pfd_up),
        .pfd_dn       (pfd_dn),
        .ref_late     (ref_late),
        .fb_late      (fb_late),
        .mon_out      (mon_out),
        .band         (band),
        .cp_trim      (cp_trim),
        .cp_en        (cp_en),
        .pfd_hold     (pfd_hold),
        .\force       (\force ),
        .ladder_code  (ladder_code),
        .trim_tap     (trim_tap),
        .vco_en       (vco_en),
        .mon_en       (mon_en),
        .mon_chop     (mon_chop),
        .mon_test     (mon_test),
        .mon_swap     (mon_swap),
        .mon_clk      (mon_clk),
        .lock         (lock),
        .loss_of_lock (loss_of_lock)
    );

endmodule
