// Controller of four registers, with resets that differ field from field.
module pll_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [5:0] cp_trim,
    output logic       lock,
    output logic       loss_of_lock
);

    logic       start;
    logic       trim_manual;
    logic [5:0] trim_set;

    pll_ctrl_registers registers (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .reg_we      (reg_we),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_rdata   (reg_rdata),
        .start       (start),
        .trim_manual (trim_manual),
        .trim_set    (trim_set),
        .status      ({loss_of_lock, lock}),
        .cp_trim     (cp_trim)
    );

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            cp_trim      <= 6'd20;
            lock         <= 1'b0;
            loss_of_lock <= 1'b1;
        end else begin
            if (trim_manual) cp_trim <= trim_set;
            lock         <= start;
            loss_of_lock <= loss_of_lock && !start;
        end
    end

endmodule
