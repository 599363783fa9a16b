// Phase-window samples of the PFD outputs on ref_late and fb_late, brought into ref_clk.
module pll_ctrl_phase_sampler (
    input  logic ref_clk,
    input  logic ref_late,
    input  logic fb_late,
    input  logic rst_n,
    input  logic pfd_up,
    input  logic pfd_dn,
    output logic phase_miss
);

    logic       lag_miss;
    logic       lead_miss;
    logic [1:0] misses;

    // LAG AND LEAD SAMPLES
    // ref_late finds pfd_up still high behind a lagging or missing feedback edge. A leading
    // edge's pfd_dn ends a reset pulse after the reference edge, before ref_late rises, so the
    // lead is sampled on fb_late, the same delay behind the feedback edge.
    always_ff @(posedge ref_late or negedge rst_n) begin
        if (!rst_n) lag_miss <= 1'b0;
        else        lag_miss <= pfd_up | pfd_dn;
    end

    always_ff @(posedge fb_late or negedge rst_n) begin
        if (!rst_n) lead_miss <= 1'b0;
        else        lead_miss <= pfd_up | pfd_dn;
    end

    // INTO REF_CLK
    // A lead miss is taken before its reference edge's ref_late rises and held for a feedback
    // cycle, so the synchroniser takes it on that reference edge or on the next, where the lag
    // sample of the same edge arrives: at most one cycle early, never late.
    pll_ctrl_synchroniser #(.WIDTH(2)) miss_sync (
        .clk      (ref_clk),
        .rst_n    (rst_n),
        .data_in  ({lead_miss, lag_miss}),
        .data_out (misses)
    );

    assign phase_miss = |misses;

endmodule
