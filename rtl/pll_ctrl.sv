// PLL controller: registers, start-up sequencer, lock detector, watchdog, monitor control and self-test.
module pll_ctrl (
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
    output logic [5:0] cp_trim,
    output logic       cp_en,
    output logic       pfd_hold,
    output logic       \force ,
    output logic [4:0] ladder_code,
    output logic [1:0] trim_tap,
    output logic       vco_en,
    output logic       mon_en,
    output logic [1:0] mon_chop,
    output logic       mon_test,
    output logic       mon_swap,
    output logic       mon_clk,
    output logic       lock,
    output logic       loss_of_lock
);

    localparam int COUNT_WIDTH = 11;

    logic                   ref_rst_n;
    logic                   fb_rst_n;
    logic [COUNT_WIDTH-1:0] feedback_gray;
    logic [COUNT_WIDTH-1:0] feedback_count;
    logic                   reference_toggle;
    logic                   watchdog_fired;
    logic                   watchdog_fired_sync;
    logic                   phase_miss;

    logic       start;
    logic       monitor_start;
    logic       self_test_start;
    logic       band_manual;
    logic       trim_manual;
    logic       code_manual;
    logic [3:0] band_set;
    logic [5:0] trim_set;
    logic [4:0] code_set;
    logic [7:0] trim_target;
    logic [7:0] band_guard;

    logic       sequencer_hold;
    logic       force_filter;
    logic [4:0] sequencer_code;
    logic       running;
    logic       cal_done;
    logic       cal_error;
    logic [4:0] error_cause;
    logic [9:0] count_low;
    logic [9:0] count_high;

    logic       locked;
    logic       loss;
    logic       watchdog_hold;

    logic [4:0] monitor_code;
    logic [6:0] monitor_reading;
    logic       monitor_valid;
    logic       monitor_busy;
    logic       monitor_testing;
    logic       monitor_above;
    logic       check_taken;
    logic       search_taken;
    logic [4:0] search_code;
    logic [6:0] threshold;
    logic       test_done;

    logic       self_test_launch;
    logic [3:0] fault_code;
    logic       self_test_done;
    logic       self_test_passed;

    // RESETS
    pll_ctrl_reset_synchroniser ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    pll_ctrl_reset_synchroniser fb_reset (
        .clk        (fb_clk),
        .rst_n      (rst_n),
        .rst_sync_n (fb_rst_n)
    );

    // FB_CLK DOMAIN
    pll_ctrl_gray_counter #(.WIDTH(COUNT_WIDTH)) feedback_counter (
        .fb_clk (fb_clk),
        .rst_n  (fb_rst_n),
        .gray   (feedback_gray)
    );

    pll_ctrl_watchdog watchdog (
        .fb_clk           (fb_clk),
        .rst_n            (fb_rst_n),
        .reference_toggle (reference_toggle),
        .lock_request     (locked),
        .fired            (watchdog_fired)
    );

    // CROSSINGS INTO REF_CLK
    pll_ctrl_count_sampler #(.WIDTH(COUNT_WIDTH)) count_sampler (
        .ref_clk (ref_clk),
        .rst_n   (ref_rst_n),
        .gray    (feedback_gray),
        .count   (feedback_count)
    );

    pll_ctrl_synchroniser watchdog_synchroniser (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .data_in  (watchdog_fired),
        .data_out (watchdog_fired_sync)
    );

    pll_ctrl_phase_sampler phase_sampler (
        .ref_clk    (ref_clk),
        .ref_late   (ref_late),
        .fb_late    (fb_late),
        .rst_n      (ref_rst_n),
        .pfd_up     (pfd_up),
        .pfd_dn     (pfd_dn),
        .phase_miss (phase_miss)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) reference_toggle <= 1'b0;
        else            reference_toggle <= !reference_toggle;
    end

    // REGISTERS
    pll_ctrl_registers registers (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .reg_we          (reg_we),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .start           (start),
        .monitor_start   (monitor_start),
        .self_test_start (self_test_start),
        .band_manual     (band_manual),
        .trim_manual     (trim_manual),
        .code_manual     (code_manual),
        .band_set        (band_set),
        .trim_set        (trim_set),
        .code_set        (code_set),
        .trim_target     (trim_target),
        .band_guard      (band_guard),
        .status          ({monitor_busy, monitor_valid, cal_error, cal_done, loss_of_lock, lock}),
        .error_cause     (error_cause),
        .band            (band),
        .cp_trim         (cp_trim),
        .count_low       (count_low),
        .count_high      (count_high),
        .monitor_reading (monitor_reading),
        .ladder_code     (ladder_code),
        .self_test       ({monitor_testing, self_test_passed, self_test_done, fault_code})
    );

    // SEQUENCER
    pll_ctrl_sequencer sequencer (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .start          (start),
        .band_manual    (band_manual),
        .trim_manual    (trim_manual),
        .code_manual    (code_manual),
        .band_set       (band_set),
        .trim_set       (trim_set),
        .code_set       (code_set),
        .trim_target    (trim_target),
        .band_guard     (band_guard),
        .feedback_count (feedback_count),
        .band           (band),
        .cp_trim        (cp_trim),
        .cp_en          (cp_en),
        .pfd_hold       (sequencer_hold),
        .force_filter   (force_filter),
        .ladder_code    (sequencer_code),
        .trim_tap       (trim_tap),
        .vco_en         (vco_en),
        .running        (running),
        .cal_done       (cal_done),
        .cal_error      (cal_error),
        .error_cause    (error_cause),
        .count_low      (count_low),
        .count_high     (count_high)
    );

    // LOCK DETECTOR
    pll_ctrl_lock_detector lock_detector (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .enable         (running),
        .restart        (start),
        .feedback_count (feedback_count),
        .phase_miss     (phase_miss),
        .watchdog_fired (watchdog_fired_sync),
        .locked         (locked),
        .loss           (loss),
        .watchdog_hold  (watchdog_hold)
    );

    // MONITOR
    pll_ctrl_monitor monitor (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .enable       (running),
        .start        (monitor_start),
        .test_start   (self_test_launch),
        .clear        (start),
        .mon_out      (mon_out),
        .mon_clk      (mon_clk),
        .mon_en       (mon_en),
        .mon_chop     (mon_chop),
        .mon_swap     (mon_swap),
        .mon_test     (mon_test),
        .ladder_code  (monitor_code),
        .reading      (monitor_reading),
        .valid        (monitor_valid),
        .busy         (monitor_busy),
        .testing      (monitor_testing),
        .above        (monitor_above),
        .check_taken  (check_taken),
        .search_taken (search_taken),
        .search_code  (search_code),
        .threshold    (threshold),
        .test_done    (test_done)
    );

    // SELF-TEST
    pll_ctrl_self_test self_test (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .enable       (running),
        .request      (self_test_start),
        .restart      (start),
        .locked       (locked),
        .monitor_busy (monitor_busy),
        .mon_test     (mon_test),
        .mon_swap     (mon_swap),
        .ladder_code  (monitor_code),
        .above        (monitor_above),
        .check_taken  (check_taken),
        .search_taken (search_taken),
        .search_code  (search_code),
        .threshold    (threshold),
        .test_done    (test_done),
        .launch       (self_test_launch),
        .fault_code   (fault_code),
        .done         (self_test_done),
        .passed       (self_test_passed)
    );

    // OUTPUTS
    // The watchdog acts on lock, loss_of_lock and the PFD hold without waiting for ref_clk,
    // which may have stopped.
    assign lock         = locked && !watchdog_fired;
    assign loss_of_lock = loss || watchdog_fired;
    assign pfd_hold     = sequencer_hold || watchdog_hold || watchdog_fired;
    assign \force       = force_filter;
    assign ladder_code  = running ? monitor_code : sequencer_code;

endmodule
