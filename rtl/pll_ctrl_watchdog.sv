// Reference watchdog in the fb_clk domain, armed while lock is set.
module pll_ctrl_watchdog (
    input  logic fb_clk,
    input  logic rst_n,
    input  logic reference_toggle,
    input  logic lock_request,
    output logic fired
);

    logic toggle_meta;
    logic toggle_sync;
    logic toggle_last;
    logic armed_meta;
    logic armed;
    logic quiet;

    // The first stage takes the falling fb_clk edge, half a cycle away from the reference
    // edges that the toggle follows in lock. The rest runs on the rising edge, which leaves
    // the first stage half a cycle to resolve and flags a loss half a cycle sooner.
    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_meta <= 1'b0;
            armed_meta  <= 1'b0;
        end else begin
            toggle_meta <= reference_toggle;
            armed_meta  <= lock_request;
        end
    end

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_sync <= 1'b0;
            toggle_last <= 1'b0;
            armed       <= 1'b0;
            quiet       <= 1'b0;
            fired       <= 1'b0;
        end else begin
            toggle_sync <= toggle_meta;
            toggle_last <= toggle_sync;
            armed       <= armed_meta;

            // The second quiet sample in a row fires, four fb_clk cycles after the last
            // reference edge. One missing reference edge gives a single quiet sample.
            if (!armed) begin
                quiet <= 1'b0;
                fired <= 1'b0;
            end else if (toggle_sync != toggle_last) begin
                quiet <= 1'b0;
            end else if (quiet) begin
                fired <= 1'b1;
            end else begin
                quiet <= 1'b1;
            end
        end
    end

endmodule
