// Monitor self-test: launch after calibration or on request, and the judgement of its steps.
module pll_ctrl_self_test (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       request,
    input  logic       restart,
    input  logic       locked,
    input  logic       monitor_busy,
    input  logic       mon_test,
    input  logic       mon_swap,
    input  logic [4:0] ladder_code,
    input  logic       above,
    input  logic       check_taken,
    input  logic       search_taken,
    input  logic [4:0] search_code,
    input  logic [6:0] threshold,
    input  logic       test_done,
    output logic       launch,
    output logic [3:0] fault_code,
    output logic       done,
    output logic       passed
);

    // Chop thresholds within 24 half codes of each other span 15 deg of XOR duty. Each chopper
    // switch carries one signal in one chop state, so its mismatch stays in that state's
    // threshold and spreads a healthy monitor's four. Monitor bench on the schematic, 10 seeds
    // by 5 skews: mean 9.1, sigma 3.72, mean + 3 sigma 20.3 and largest 16 half codes at ss,
    // mean + 3 sigma 13.7 at tt and 8.3 at ff. The limit clears ss by about one sigma, for the
    // uncertainty of a sigma from 10 seeds. The monitor bench's SPREAD_LIMIT is the same number.
    localparam logic [6:0] AGREEMENT_SPAN = 7'd24;

    localparam logic [4:0] CODE_LOWEST  = 5'd0;
    localparam logic [4:0] CODE_HIGHEST = 5'd31;

    // FAULT CODE BITS
    localparam int ENDS      = 0;
    localparam int XOR_INPUT = 1;
    localparam int WINDOW    = 2;
    localparam int AGREEMENT = 3;

    logic       armed;
    logic       after_calibration;
    logic       healthy_decision;
    logic [6:0] lowest;
    logic [6:0] highest;
    logic [6:0] lowest_next;
    logic [6:0] highest_next;

    // LAUNCH
    // The monitor needs the released loop, so the test after calibration waits for lock and for
    // any reading still running. It stays armed until a self-test completes, so that one aborted
    // by code_manual runs again at the next lock.
    assign after_calibration = armed && locked;
    assign launch            = enable && !monitor_busy && !restart && (request || after_calibration);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)         armed <= 1'b1;
        else if (restart)   armed <= 1'b1;
        else if (test_done) armed <= 1'b0;
    end

    // JUDGEMENT
    assign healthy_decision = !mon_test && ladder_code == CODE_LOWEST;
    assign lowest_next      = mon_swap && threshold < lowest ? threshold : lowest;
    assign highest_next     = mon_swap && threshold > highest ? threshold : highest;
    assign passed           = done && fault_code == 4'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fault_code <= 4'd0;
            done       <= 1'b0;
            lowest     <= 7'd127;
            highest    <= 7'd0;
        end else if (restart) begin
            fault_code <= 4'd0;
            done       <= 1'b0;
        end else if (launch) begin
            fault_code <= 4'd0;
            done       <= 1'b0;
            lowest     <= 7'd127;
            highest    <= 7'd0;
        end else begin
            if (check_taken && above != healthy_decision) begin
                if (mon_test) fault_code[XOR_INPUT] <= 1'b1;
                else          fault_code[ENDS]      <= 1'b1;
            end
            if (search_taken) begin
                lowest  <= lowest_next;
                highest <= highest_next;
                if (search_code == CODE_LOWEST || search_code == CODE_HIGHEST)
                    fault_code[WINDOW] <= 1'b1;
            end
            if (test_done) begin
                done <= 1'b1;
                if (highest_next - lowest_next > AGREEMENT_SPAN)
                    fault_code[AGREEMENT] <= 1'b1;
            end
        end
    end

endmodule
