// Start-up sequencer: forcing, band search, nearest band, gain trim and release of the loop.
module pll_ctrl_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        band_manual,
    input  logic        trim_manual,
    input  logic        code_manual,
    input  logic [3:0]  band_set,
    input  logic [5:0]  trim_set,
    input  logic [4:0]  code_set,
    input  logic [7:0]  trim_target,
    input  logic [7:0]  band_guard,
    input  logic [10:0] feedback_count,

    output logic [3:0]  band,
    output logic [5:0]  cp_trim,
    output logic        cp_en,
    output logic        pfd_hold,
    output logic        force_filter,
    output logic [4:0]  ladder_code,
    output logic [1:0]  trim_tap,
    output logic        vco_en,
    output logic        running,
    output logic        cal_done,
    output logic        cal_error,
    output logic [4:0]  error_cause,
    output logic [9:0]  count_low,
    output logic [9:0]  count_high
);

    // STATES
    localparam logic [3:0] POWER_UP           = 4'd0;
    localparam logic [3:0] BAND_SEARCH        = 4'd1;
    localparam logic [3:0] BAND_HIGH_SIDE     = 4'd2;
    localparam logic [3:0] BAND_ZERO_LOW_SIDE = 4'd3;
    localparam logic [3:0] BAND_NEXT_LOW_SIDE = 4'd4;
    localparam logic [3:0] TRIM_LOW_TAP       = 4'd5;
    localparam logic [3:0] TRIM_HIGH_TAP      = 4'd6;
    localparam logic [3:0] RETURN_TO_MIDDLE   = 4'd7;
    localparam logic [3:0] LOOP_RUNNING       = 4'd8;
    localparam logic [3:0] CODE_HOLD          = 4'd9;
    localparam logic [3:0] CAL_STOPPED        = 4'd10;

    // CYCLE COUNTS
    localparam int VCO_ENABLE_CYCLE   = 64;
    localparam int SEARCH_START_CYCLE = 125;
    localparam int SEARCH_SETTLE      = 16;
    localparam int SEARCH_COUNT       = 64;
    localparam int BAND_SETTLE        = 16;
    localparam int BAND_COUNT         = 256;
    localparam int TRIM_SETTLE        = 32;
    localparam int TRIM_COUNT         = 512;
    localparam int RETURN_CYCLES      = 48;
    localparam int TRIM_CODES         = 64;

    localparam logic [4:0] CODE_MIDDLE = 5'd16;
    localparam logic [1:0] TAP_LOW     = 2'b01;
    localparam logic [1:0] TAP_HIGH    = 2'b10;
    localparam logic [1:0] TAP_WINDOW  = 2'b00;

    // CAL_ERROR CAUSES
    localparam logic [4:0] ABOVE_BAND_15     = 5'b00001;
    localparam logic [4:0] BELOW_BAND_0      = 5'b00010;
    localparam logic [4:0] BETWEEN_BANDS     = 5'b00100;
    localparam logic [4:0] TRIM_NOT_POSITIVE = 5'b01000;
    localparam logic [4:0] TRIM_OUT_OF_RANGE = 5'b10000;

    logic [3:0]  state, state_next;
    logic [9:0]  timer, timer_next;
    logic [3:0]  search_bit, search_bit_next;
    logic [3:0]  band_next;
    logic [5:0]  cp_trim_next;
    logic        vco_en_next;
    logic        cal_done_next;
    logic [4:0]  error_cause_next;
    logic [9:0]  count_low_next, count_high_next;
    logic [10:0] window_base, window_base_next;
    logic [9:0]  trim_difference, trim_difference_next;
    logic        trim_search, trim_search_next;
    logic [15:0] product, product_next;
    logic [16:0] best_error, best_error_next;
    logic [5:0]  best_code, best_code_next;
    logic [7:0]  high_margin, high_margin_next;

    // MEASUREMENT WINDOW
    logic [9:0]  settle_cycles;
    logic [9:0]  count_cycles;
    logic        capture;
    logic        finish;
    logic [10:0] count_value;
    logic [9:0]  count_saturated;
    logic        search_keep;
    logic [3:0]  search_band;
    logic        high_side_holds;
    logic        low_side_holds;
    logic [7:0]  count_above;
    logic [7:0]  count_below;

    always @* begin
        case (state)
            BAND_SEARCH: begin
                settle_cycles = 10'(SEARCH_SETTLE);
                count_cycles  = 10'(SEARCH_COUNT);
            end
            BAND_HIGH_SIDE, BAND_ZERO_LOW_SIDE, BAND_NEXT_LOW_SIDE: begin
                settle_cycles = 10'(BAND_SETTLE);
                count_cycles  = 10'(BAND_COUNT);
            end
            default: begin
                settle_cycles = 10'(TRIM_SETTLE);
                count_cycles  = 10'(TRIM_COUNT);
            end
        endcase
    end

    assign capture         = timer == settle_cycles - 10'd1;
    assign finish          = timer == settle_cycles + count_cycles - 10'd1;
    assign count_value     = feedback_count - window_base;
    assign count_saturated = count_value[10] ? 10'h3FF : count_value[9:0];
    assign search_keep     = count_value <= 11'(SEARCH_COUNT);
    assign search_band     = search_keep ? band : band & ~search_bit;
    assign high_side_holds = count_value >= 11'(BAND_COUNT) + {3'b0, band_guard};
    assign low_side_holds  = count_value <= 11'(BAND_COUNT) - {3'b0, band_guard};

    // counts from the 256-cycle target, saturated
    assign count_above = count_value <= 11'(BAND_COUNT)       ? 8'd0 :
                         count_value >= 11'(BAND_COUNT + 255) ? 8'hFF : 8'(count_value - 11'(BAND_COUNT));
    assign count_below = count_value >= 11'(BAND_COUNT)       ? 8'd0 :
                         count_value <= 11'(BAND_COUNT - 255) ? 8'hFF : 8'(11'(BAND_COUNT) - count_value);

    // TRIM RULE
    // The range test is the trim rule's bound doubled to stay in integers: 159 D < 32 T puts
    // the best code above 63, and 31 D > 32 T puts it below 0.
    logic signed [10:0] difference;
    logic [17:0] difference_159;
    logic [16:0] difference_31;
    logic [16:0] target_32;
    logic        trim_above_range;
    logic        trim_below_range;
    logic [16:0] target_16;
    logic [16:0] product_odd;
    logic signed [17:0] even_error;
    logic signed [17:0] odd_error;
    logic [16:0] even_error_magnitude;
    logic [16:0] odd_error_magnitude;
    logic        even_better;
    logic [16:0] even_best_error;
    logic [5:0]  even_best_code;

    assign difference       = $signed({1'b0, count_saturated}) - $signed({1'b0, count_low});
    assign difference_159   = ({8'b0, difference[9:0]} << 7) + ({8'b0, difference[9:0]} << 5) - {8'b0, difference[9:0]};
    assign difference_31    = ({7'b0, difference[9:0]} << 5) - {7'b0, difference[9:0]};
    assign target_32        = {4'b0, trim_target, 5'b0};
    assign trim_above_range = difference_159 < {1'b0, target_32};
    assign trim_below_range = difference_31 > target_32;

    // two candidates a cycle
    assign target_16            = {5'b0, trim_target, 4'b0};
    assign product_odd          = {1'b0, product} + {7'b0, trim_difference};
    assign even_error           = $signed({2'b0, product}) - $signed({1'b0, target_16});
    assign odd_error            = $signed({1'b0, product_odd}) - $signed({1'b0, target_16});
    assign even_error_magnitude = even_error[17] ? 17'(-even_error) : even_error[16:0];
    assign odd_error_magnitude  = odd_error[17] ? 17'(-odd_error) : odd_error[16:0];
    assign even_better          = timer == 10'd0 || even_error_magnitude < best_error;
    assign even_best_error      = even_better ? even_error_magnitude : best_error;
    assign even_best_code       = even_better ? {timer[4:0], 1'b0} : best_code;

    // NEXT STATE
    always @* begin
        logic band_accepted;
        logic calibration_complete;
        logic [4:0] failure;

        state_next           = state;
        timer_next           = timer + 10'd1;
        search_bit_next      = search_bit;
        band_next            = band;
        cp_trim_next         = cp_trim;
        vco_en_next          = vco_en;
        cal_done_next        = cal_done;
        error_cause_next     = error_cause;
        count_low_next       = count_low;
        count_high_next      = count_high;
        window_base_next     = capture ? feedback_count : window_base;
        trim_difference_next = trim_difference;
        trim_search_next     = trim_search;
        product_next         = product;
        best_error_next      = best_error;
        best_code_next       = best_code;
        high_margin_next     = high_margin;
        band_accepted        = 1'b0;
        calibration_complete = 1'b0;
        failure              = 5'b0;

        case (state)
            POWER_UP: begin
                if (timer == 10'(VCO_ENABLE_CYCLE - 1))
                    vco_en_next = 1'b1;
                if (timer == 10'(SEARCH_START_CYCLE - 1)) begin
                    timer_next = 10'd0;
                    if (band_manual) begin
                        band_next     = band_set;
                        band_accepted = 1'b1;
                    end else begin
                        state_next      = BAND_SEARCH;
                        band_next       = 4'b1000;
                        search_bit_next = 4'b1000;
                    end
                end
            end

            BAND_SEARCH: begin
                if (finish) begin
                    timer_next = 10'd0;
                    if (search_bit[0]) begin
                        state_next = BAND_HIGH_SIDE;
                        band_next  = search_band;
                    end else begin
                        band_next       = search_band | (search_bit >> 1);
                        search_bit_next = search_bit >> 1;
                    end
                end
            end

            BAND_HIGH_SIDE: begin
                if (finish) begin
                    timer_next       = 10'd0;
                    high_margin_next = count_above;
                    if (high_side_holds) begin
                        // Band 0 was never counted at mid-window, so its low side is checked too.
                        if (band == 4'd0)
                            state_next = BAND_ZERO_LOW_SIDE;
                        else
                            band_accepted = 1'b1;
                    end else if (band == 4'd15) begin
                        failure = ABOVE_BAND_15;
                    end else begin
                        state_next = BAND_NEXT_LOW_SIDE;
                        band_next  = band + 4'd1;
                    end
                end
            end

            BAND_ZERO_LOW_SIDE: begin
                if (finish) begin
                    timer_next = 10'd0;
                    if (low_side_holds) band_accepted = 1'b1;
                    else                failure       = BELOW_BAND_0;
                end
            end

            // Where neither band meets the guard, the one whose tap count stands further from the
            // target is taken, the lower on a tie, as long as the target lies strictly between
            // its taps. Narrow tap overlaps (ss with the passives at 0.8) would otherwise fail.
            BAND_NEXT_LOW_SIDE: begin
                if (finish) begin
                    timer_next = 10'd0;
                    if (low_side_holds || count_below > high_margin) begin
                        band_accepted = 1'b1;
                    end else if (high_margin != 8'd0) begin
                        band_next     = band - 4'd1;
                        band_accepted = 1'b1;
                    end else begin
                        failure = BETWEEN_BANDS;
                    end
                end
            end

            TRIM_LOW_TAP: begin
                if (finish) begin
                    timer_next     = 10'd0;
                    count_low_next = count_saturated;
                    state_next     = TRIM_HIGH_TAP;
                end
            end

            TRIM_HIGH_TAP: begin
                if (finish) begin
                    timer_next      = 10'd0;
                    count_high_next = count_saturated;
                    if (difference <= 11'sd0) begin
                        cp_trim_next = 6'd0;
                        failure      = TRIM_NOT_POSITIVE;
                    end else if (trim_above_range) begin
                        cp_trim_next = 6'd63;
                        failure      = TRIM_OUT_OF_RANGE;
                    end else if (trim_below_range) begin
                        cp_trim_next = 6'd0;
                        failure      = TRIM_OUT_OF_RANGE;
                    end else begin
                        trim_difference_next = difference[9:0];
                        product_next         = {2'b0, difference[9:0], 4'b0};
                        trim_search_next     = 1'b1;
                        calibration_complete = 1'b1;
                    end
                end
            end

            // The best code is found two candidates a cycle, the even code first so that
            // the lower code wins a tie, while the pump is enabled and the PFD still held.
            // cp_trim takes it at cycle 32 of the 48, which leaves the pump 16 cycles to settle.
            RETURN_TO_MIDDLE: begin
                if (trim_search) begin
                    if (timer < 10'(TRIM_CODES / 2)) begin
                        if (odd_error_magnitude < even_best_error) begin
                            best_error_next = odd_error_magnitude;
                            best_code_next  = {timer[4:0], 1'b1};
                        end else begin
                            best_error_next = even_best_error;
                            best_code_next  = even_best_code;
                        end
                        product_next = product_odd[15:0] + {6'b0, trim_difference};
                    end else begin
                        cp_trim_next     = best_code;
                        trim_search_next = 1'b0;
                    end
                end
                if (timer == 10'(RETURN_CYCLES - 1)) begin
                    timer_next    = 10'd0;
                    cal_done_next = 1'b1;
                    state_next    = code_manual ? CODE_HOLD : LOOP_RUNNING;
                end
            end

            LOOP_RUNNING: begin
                timer_next = 10'd0;
                if (code_manual) state_next = CODE_HOLD;
            end

            CODE_HOLD: begin
                timer_next = 10'd0;
                if (!code_manual) state_next = RETURN_TO_MIDDLE;
            end

            default: begin
                timer_next = 10'd0;
                state_next = CAL_STOPPED;
            end
        endcase

        // BAND ACCEPTED
        if (band_accepted) begin
            if (trim_manual) begin
                cp_trim_next         = trim_set;
                calibration_complete = 1'b1;
            end else begin
                state_next = TRIM_LOW_TAP;
            end
        end

        if (calibration_complete)
            state_next = RETURN_TO_MIDDLE;

        if (failure != 5'b0) begin
            state_next       = CAL_STOPPED;
            error_cause_next = failure;
        end

        // RESTART
        if (start) begin
            state_next       = POWER_UP;
            timer_next       = 10'd0;
            band_next        = band_manual ? band_set : 4'b1000;
            search_bit_next  = 4'b1000;
            vco_en_next      = 1'b0;
            cal_done_next    = 1'b0;
            error_cause_next = 5'b0;
            count_low_next   = 10'd0;
            count_high_next  = 10'd0;
            trim_search_next = 1'b0;
        end
    end

    // STATE AND DATA
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= POWER_UP;
            timer           <= 10'd0;
            search_bit      <= 4'b1000;
            band            <= 4'b1000;
            cp_trim         <= 6'd16;
            vco_en          <= 1'b0;
            cal_done        <= 1'b0;
            error_cause     <= 5'b0;
            count_low       <= 10'd0;
            count_high      <= 10'd0;
            window_base     <= 11'd0;
            trim_difference <= 10'd0;
            trim_search     <= 1'b0;
            product         <= 16'd0;
            best_error      <= 17'd0;
            best_code       <= 6'd0;
            high_margin     <= 8'd0;
        end else begin
            state           <= state_next;
            timer           <= timer_next;
            search_bit      <= search_bit_next;
            band            <= band_next;
            cp_trim         <= cp_trim_next;
            vco_en          <= vco_en_next;
            cal_done        <= cal_done_next;
            error_cause     <= error_cause_next;
            count_low       <= count_low_next;
            count_high      <= count_high_next;
            window_base     <= window_base_next;
            trim_difference <= trim_difference_next;
            trim_search     <= trim_search_next;
            product         <= product_next;
            best_error      <= best_error_next;
            best_code       <= best_code_next;
            high_margin     <= high_margin_next;
        end
    end

    // ANALOG CONTROLS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            force_filter <= 1'b1;
            pfd_hold     <= 1'b1;
            cp_en        <= 1'b0;
            trim_tap     <= TAP_WINDOW;
            ladder_code  <= CODE_MIDDLE;
            running      <= 1'b0;
            cal_error    <= 1'b0;
        end else begin
            force_filter <= state_next != LOOP_RUNNING;
            pfd_hold     <= state_next != LOOP_RUNNING;
            cp_en        <= state_next == RETURN_TO_MIDDLE || state_next == LOOP_RUNNING;
            running      <= state_next == LOOP_RUNNING;
            cal_error    <= state_next == CAL_STOPPED;
            ladder_code  <= state_next == CODE_HOLD ? code_set : CODE_MIDDLE;
            case (state_next)
                BAND_HIGH_SIDE, TRIM_HIGH_TAP:          trim_tap <= TAP_HIGH;
                BAND_ZERO_LOW_SIDE, BAND_NEXT_LOW_SIDE,
                TRIM_LOW_TAP:                           trim_tap <= TAP_LOW;
                default:                                trim_tap <= TAP_WINDOW;
            endcase
        end
    end

endmodule
