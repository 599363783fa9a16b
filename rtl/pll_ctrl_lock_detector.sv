// Lock detector: count and phase-window qualification, running slip count, loss of lock.
module pll_ctrl_lock_detector (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [10:0] feedback_count,
    input  logic        phase_miss,
    input  logic        watchdog_fired,
    output logic        locked,
    output logic        loss,
    output logic        watchdog_hold
);

    localparam int WINDOW_CYCLES    = 128;
    localparam int SLIP_FREE_CYCLES  = 1024;

    logic [10:0]       previous_count;
    logic [10:0]       step;
    logic signed [3:0] slip_difference;
    logic signed [3:0] slip_difference_next;
    logic              after_loss;
    logic [10:0]       slip_free_cycles;
    logic [6:0]        window_timer;
    logic [10:0]       window_base;
    logic [10:0]       window_count;
    logic              window_passed;
    logic              phase_ok;
    logic              slip_free;
    logic              windows_open;
    logic              count_matches;

    // EDGE BOOKKEEPING
    assign step                 = feedback_count - previous_count;
    assign slip_difference_next = slip_difference + (step > 11'd3 ? 4'sd3 : $signed({1'b0, step[2:0]})) - 4'sd1;
    assign phase_ok             = !phase_miss;
    assign slip_free            = step == 11'd1 && phase_ok;
    assign windows_open         = !after_loss || slip_free_cycles == 11'(SLIP_FREE_CYCLES);
    assign window_count         = feedback_count - window_base;
    assign count_matches        = window_count >= 11'(WINDOW_CYCLES - 1) && window_count <= 11'(WINDOW_CYCLES + 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) previous_count <= 11'd0;
        else        previous_count <= feedback_count;
    end

    // QUALIFICATION AND LOSS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked           <= 1'b0;
            loss             <= 1'b0;
            watchdog_hold    <= 1'b0;
            after_loss       <= 1'b0;
            slip_difference  <= 4'sd0;
            slip_free_cycles <= 11'd0;
            window_timer     <= 7'd0;
            window_base      <= 11'd0;
            window_passed    <= 1'b0;
        end else begin
            // The windows restart on every cycle that the qualifying branch below does not keep.
            window_timer  <= 7'd0;
            window_base   <= feedback_count;
            window_passed <= 1'b0;

            if (restart) begin
                locked           <= 1'b0;
                loss             <= 1'b0;
                watchdog_hold    <= 1'b0;
                after_loss       <= 1'b0;
                slip_free_cycles <= 11'd0;
            end else if (watchdog_fired) begin
                locked           <= 1'b0;
                loss             <= 1'b1;
                watchdog_hold    <= 1'b1;
                after_loss       <= 1'b1;
                slip_free_cycles <= 11'd0;
            end else if (watchdog_hold) begin
                // The PFD hold is released here, just after a reference edge.
                watchdog_hold    <= 1'b0;
                slip_free_cycles <= 11'd0;
            end else if (!enable) begin
                locked           <= 1'b0;
                slip_free_cycles <= 11'd0;
            end else if (locked) begin
                slip_difference <= slip_difference_next;
                if (slip_difference_next >= 4'sd2 || slip_difference_next <= -4'sd2) begin
                    locked           <= 1'b0;
                    loss             <= 1'b1;
                    after_loss       <= 1'b1;
                    slip_free_cycles <= 11'd0;
                end
            end else begin
                if (!slip_free)
                    slip_free_cycles <= 11'd0;
                else if (slip_free_cycles != 11'(SLIP_FREE_CYCLES))
                    slip_free_cycles <= slip_free_cycles + 11'd1;

                if (windows_open && phase_ok && (slip_free || !after_loss)) begin
                    if (window_timer != 7'(WINDOW_CYCLES - 1)) begin
                        window_timer  <= window_timer + 7'd1;
                        window_base   <= window_base;
                        window_passed <= window_passed;
                    end else if (count_matches && window_passed) begin
                        locked          <= 1'b1;
                        loss            <= 1'b0;
                        after_loss      <= 1'b0;
                        slip_difference <= 4'sd0;
                    end else begin
                        window_passed <= count_matches;
                    end
                end
            end
        end
    end

endmodule
