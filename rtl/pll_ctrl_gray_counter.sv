// Free-running count of fb_clk edges in Gray code, in the fb_clk domain.
module pll_ctrl_gray_counter #(
    parameter int WIDTH = 11
) (
    input  logic             fb_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    assign binary_next = binary + 1'b1;

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
