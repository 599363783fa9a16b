// pll_ctrl_phase_sampler driven from a list of input changes, with phase_miss printed after every reference edge.
`timescale 1ps/1ps

module phase_sampler_bench;

    logic ref_clk;
    logic ref_late;
    logic fb_late;
    logic rst_n;
    logic pfd_up;
    logic pfd_dn;
    wire  phase_miss;

    int   file;
    int   at;
    int   signal;
    int   level;
    int   edges;
    string path;

    pll_ctrl_phase_sampler dut (
        .ref_clk    (ref_clk),
        .ref_late   (ref_late),
        .fb_late    (fb_late),
        .rst_n      (rst_n),
        .pfd_up     (pfd_up),
        .pfd_dn     (pfd_dn),
        .phase_miss (phase_miss)
    );

    // STIMULUS
    // Each line is a time in ps, a signal (0 ref_clk, 1 ref_late, 2 fb_late, 3 rst_n, 4 pfd_up,
    // 5 pfd_dn) and its new level, in rising time.
    initial begin
        {ref_clk, ref_late, fb_late, rst_n, pfd_up, pfd_dn} = '0;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s can't be read", path);
        while ($fscanf(file, "%d %d %d", at, signal, level) == 3) begin
            if (at > $time) #(at - $time);
            case (signal)
                0: ref_clk  = level;
                1: ref_late = level;
                2: fb_late  = level;
                3: rst_n    = level;
                4: pfd_up   = level;
                5: pfd_dn   = level;
                default: $fatal(1, "signal %0d", signal);
            endcase
        end
        #1000 $finish;
    end

    // OUTPUT
    always @(posedge ref_clk) begin
        #1 $display("edge %0d phase_miss %0d", edges, phase_miss);
        edges = edges + 1;
    end

    initial edges = 0;

endmodule
