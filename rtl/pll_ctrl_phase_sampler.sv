// Phase-window samples of the PFD outputs on ref_late, brought into ref_clk.
module pll_ctrl_phase_sampler (
    input  logic ref_clk,
    input  logic ref_late,
    input  logic rst_n,
    input  logic pfd_up,
    input  logic pfd_dn,
    output logic phase_miss
);

    logic fall_sample;
    logic late_miss;

    // A leading feedback edge is reset by the reference edge before ref_late rises, so the
    // rising sample sees only lags. The falling sample half a cycle earlier sees pfd_dn from a
    // feedback edge that leads by more than 7/16 of a cycle, as in a loop drifting high.
    always_ff @(negedge ref_late or negedge rst_n) begin
        if (!rst_n) fall_sample <= 1'b0;
        else        fall_sample <= pfd_up | pfd_dn;
    end

    always_ff @(posedge ref_late or negedge rst_n) begin
        if (!rst_n) late_miss <= 1'b0;
        else        late_miss <= pfd_up | pfd_dn | fall_sample;
    end

    pll_ctrl_synchroniser miss_sync (
        .clk      (ref_clk),
        .rst_n    (rst_n),
        .data_in  (late_miss),
        .data_out (phase_miss)
    );

endmodule
