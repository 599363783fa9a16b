// I/Q monitor control: comparator clock, chop states, ladder threshold search and the self-test's steps.
module pll_ctrl_monitor (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       start,
    input  logic       test_start,
    input  logic       clear,
    input  logic       mon_out,
    output logic       mon_clk,
    output logic       mon_en,
    output logic [1:0] mon_chop,
    output logic       mon_swap,
    output logic       mon_test,
    output logic [4:0] ladder_code,
    output logic [6:0] reading,
    output logic       valid,
    output logic       busy,
    output logic       testing,
    output logic       above,
    output logic       check_taken,
    output logic       search_taken,
    output logic [4:0] search_code,
    output logic [6:0] threshold,
    output logic       test_done
);

    localparam logic [4:0] CODE_MIDDLE  = 5'd16;
    localparam logic [4:0] CODE_LOWEST  = 5'd0;
    localparam logic [4:0] CODE_HIGHEST = 5'd31;
    localparam logic [1:0] CODE_SETTLE  = 2'd1;
    localparam logic [1:0] CHOP_SETTLE  = 2'd2;
    localparam logic [1:0] START_SETTLE = 2'd3;

    logic [2:0] phase;
    logic       decision_sync;
    logic       slot_end;
    logic       decision_slot;
    logic       checking;
    logic [1:0] wait_slots;
    logic [4:0] search_bit;
    logic [4:0] search_result;
    logic [4:0] result_next;
    logic [4:0] first_result;
    logic [8:0] sum;
    logic [6:0] half_codes;
    logic [6:0] contribution;
    logic [8:0] sum_next;
    logic [8:0] rounded;

    // COMPARATOR CLOCK
    // mon_clk is high for phases 4 to 7. The comparator decides on its rising edge and the
    // synchronised decision is read in phase 7, just before the codes change.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) phase <= 3'd0;
        else        phase <= phase + 3'd1;
    end

    assign mon_clk  = phase[2];
    assign slot_end = phase == 3'd7;

    pll_ctrl_synchroniser decision_synchroniser (
        .clk      (clk),
        .rst_n    (rst_n),
        .data_in  (mon_out),
        .data_out (decision_sync)
    );

    // THRESHOLD ARITHMETIC
    // A chop state's threshold is the mean of its two searches, kept in half codes. Each
    // search ends at the highest code still below the average, so the threshold sits half a
    // code above it.
    assign above        = decision_sync ^ mon_swap;
    assign result_next  = above ? ladder_code : search_result;
    assign half_codes   = {2'b0, first_result} + {2'b0, result_next} + 7'd1;
    assign contribution = mon_chop[1] ? 7'd64 - half_codes : half_codes;
    assign sum_next     = sum + {2'b0, contribution};
    assign rounded      = (sum_next + 9'd1) >> 1;

    // SELF-TEST EVENTS
    assign decision_slot = busy && enable && !clear && slot_end && wait_slots == 2'd0;
    assign check_taken   = decision_slot && checking;
    assign search_taken  = decision_slot && testing && !checking && search_bit[0];
    assign search_code   = result_next;
    assign threshold     = contribution;
    assign test_done     = search_taken && mon_swap && mon_chop == 2'd3;

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mon_en        <= 1'b0;
            mon_chop      <= 2'd0;
            mon_swap      <= 1'b0;
            mon_test      <= 1'b0;
            ladder_code   <= CODE_MIDDLE;
            reading       <= 7'd0;
            valid         <= 1'b0;
            busy          <= 1'b0;
            testing       <= 1'b0;
            checking      <= 1'b0;
            wait_slots    <= 2'd0;
            search_bit    <= 5'b10000;
            search_result <= 5'd0;
            first_result  <= 5'd0;
            sum           <= 9'd0;
        end else if (clear || (busy && !enable)) begin
            mon_en      <= 1'b0;
            mon_chop    <= 2'd0;
            mon_swap    <= 1'b0;
            mon_test    <= 1'b0;
            ladder_code <= CODE_MIDDLE;
            busy        <= 1'b0;
            testing     <= 1'b0;
            checking    <= 1'b0;
            if (clear) valid <= 1'b0;
        end else if (!busy) begin
            if ((start || test_start) && enable) begin
                mon_en        <= 1'b1;
                mon_chop      <= 2'd0;
                mon_swap      <= 1'b0;
                mon_test      <= 1'b0;
                ladder_code   <= test_start ? CODE_LOWEST : CODE_MIDDLE;
                valid         <= 1'b0;
                busy          <= 1'b1;
                testing       <= test_start;
                checking      <= test_start;
                wait_slots    <= START_SETTLE;
                search_bit    <= 5'b10000;
                search_result <= 5'd0;
                sum           <= 9'd0;
            end
        end else if (slot_end) begin
            if (wait_slots != 2'd0) begin
                wait_slots <= wait_slots - 2'd1;
            end else if (checking) begin
                // Ends at code 0 then 31, then code 0 under mon_test with I (mon_chop 0), qp
                // (mon_chop 1) and qn (mon_chop 3) on both XOR inputs, each in both swap states. A
                // mon_test change settles as long as a chop change.
                if (!mon_swap) begin
                    mon_swap   <= 1'b1;
                    wait_slots <= CODE_SETTLE;
                end else if (!mon_test && ladder_code == CODE_LOWEST) begin
                    mon_swap    <= 1'b0;
                    ladder_code <= CODE_HIGHEST;
                    wait_slots  <= CODE_SETTLE;
                end else if (!mon_test) begin
                    mon_swap    <= 1'b0;
                    mon_test    <= 1'b1;
                    ladder_code <= CODE_LOWEST;
                    wait_slots  <= CHOP_SETTLE;
                end else if (mon_chop == 2'd0) begin
                    mon_swap   <= 1'b0;
                    mon_chop   <= 2'd1;
                    wait_slots <= CHOP_SETTLE;
                end else if (mon_chop == 2'd1) begin
                    mon_swap   <= 1'b0;
                    mon_chop   <= 2'd3;
                    wait_slots <= CHOP_SETTLE;
                end else begin
                    mon_swap    <= 1'b0;
                    mon_test    <= 1'b0;
                    mon_chop    <= 2'd0;
                    ladder_code <= CODE_MIDDLE;
                    checking    <= 1'b0;
                    wait_slots  <= CHOP_SETTLE;
                end
            end else if (!search_bit[0]) begin
                search_result <= result_next;
                search_bit    <= search_bit >> 1;
                ladder_code   <= result_next | (search_bit >> 1);
                wait_slots    <= CODE_SETTLE;
            end else if (!mon_swap) begin
                first_result  <= result_next;
                mon_swap      <= 1'b1;
                search_bit    <= 5'b10000;
                search_result <= 5'd0;
                ladder_code   <= CODE_MIDDLE;
                wait_slots    <= CODE_SETTLE;
            end else if (mon_chop != 2'd3) begin
                sum           <= sum_next;
                mon_chop      <= mon_chop + 2'd1;
                mon_swap      <= 1'b0;
                search_bit    <= 5'b10000;
                search_result <= 5'd0;
                ladder_code   <= CODE_MIDDLE;
                wait_slots    <= CHOP_SETTLE;
            end else begin
                sum         <= sum_next;
                reading     <= rounded[8:7] != 2'b0 ? 7'd127 : rounded[6:0];
                valid       <= 1'b1;
                busy        <= 1'b0;
                testing     <= 1'b0;
                mon_en      <= 1'b0;
                mon_chop    <= 2'd0;
                mon_swap    <= 1'b0;
                ladder_code <= CODE_MIDDLE;
            end
        end
    end

endmodule
