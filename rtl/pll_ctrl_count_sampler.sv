// Samples the fb_clk Gray count in the ref_clk domain and converts it to binary.
module pll_ctrl_count_sampler #(
    parameter int WIDTH = 11
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] gray_capture;
    logic [WIDTH-1:0] gray_sync;

    // The first stage takes the falling ref_clk edge, because in lock the fb_clk and
    // ref_clk rising edges coincide and a rising-edge sample would land on every increment.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) gray_capture <= '0;
        else        gray_capture <= gray;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) gray_sync <= '0;
        else        gray_sync <= gray_capture;
    end

    // GRAY TO BINARY
    for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
        assign count[i] = ^gray_sync[WIDTH-1:i];
    end

endmodule
