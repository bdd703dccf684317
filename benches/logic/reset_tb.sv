`timescale 1ns / 1ps

module reset_tb #(
    parameter logic [3:0] CODE_622,
    parameter logic [3:0] CODE_155,
    parameter int unsigned N_ACQ
);

    localparam realtime PERIOD = 12.86;
    localparam int CASES = 8;
    localparam logic [CASES-1:0] CLOCKED = 8'b1111_0000;
    localparam int unsigned MIN_CHECKS = 4 * CASES * (4 * N_ACQ + 40);

    // rst_n and enable start unknown and are driven after time zero, enable first, so that each sequencer's clear
    // is an edge after time zero (from enable where it is low, from rst_n where it is high)
    logic clk = 1'b0;
    logic rst_n;
    logic [CASES-1:0] enable;
    logic [CASES-1:0] mode = 8'b1100_1100;
    logic [CASES-1:0] en;
    logic [CASES-1:0] acq;
    logic [CASES-1:0] mode_q;
    logic [14:0] therm [CASES];

    int unsigned checks = 0;
    int unsigned unknown_outputs = 0;

    always #(PERIOD / 2) clk = ~clk;

    for (genvar c = 0; c < CASES; c++) begin : sequencers
        wire sequencer_clk = CLOCKED[c] ? clk : 1'b0;

        wake_sequencer #(.CODE_622(CODE_622), .CODE_155(CODE_155), .N_ACQ(N_ACQ)) dut (
            .clk(sequencer_clk), .rst_n(rst_n), .enable(enable[c]), .mode(mode[c]),
            .en(en[c]), .acq(acq[c]), .mode_q(mode_q[c]), .therm(therm[c])
        );
    end

    task automatic count_unknown(string name, int c, logic [14:0] value, string step);
        checks++;
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("%.2f ns, %s: sequencer %0d (enable %b, mode %b, clock %s) has %s %0b",
                     $realtime, step, c, enable[c], mode[c], CLOCKED[c] ? "running" : "stopped", name, value);
        end
    endtask

    task automatic check_all(string step);
        for (int c = 0; c < CASES; c++) begin
            count_unknown("en", c, en[c], step);
            count_unknown("acq", c, acq[c], step);
            count_unknown("mode_q", c, mode_q[c], step);
            count_unknown("therm", c, therm[c], step);
        end
    endtask

    task automatic check_cycles(int unsigned count, string step);
        repeat (count) @(posedge clk) #1 check_all(step);
    endtask

    initial begin
        #0.2 enable = 8'b1010_1010;
        #0.1 rst_n = 1'b0;
        #0.2 check_all("reset asserted");
        check_cycles(4, "in reset");
        #2.3 rst_n = 1'b1;
        #0.1 check_all("reset released");
        check_cycles(N_ACQ + 6, "after reset");

        // a Gray walk takes every sequencer through all four combinations of enable and mode
        for (int step = 0; step < 4; step++) begin
            @(posedge clk) #3.1;
            if (step % 2 == 0) enable = ~enable;
            else mode = ~mode;
            #0.1 check_all($sformatf("combination %0d after reset", step + 1));
            check_cycles(N_ACQ + 6, $sformatf("combination %0d after reset", step + 1));
        end

        // reset again in mid-burst, then released with the inputs as they stand
        @(posedge clk) #3.1 enable = ~enable;
        check_cycles(4, "burst");
        #2.3 rst_n = 1'b0;
        #0.1 check_all("reset in mid-burst");
        check_cycles(3, "in reset");
        #2.3 rst_n = 1'b1;
        #0.1 check_all("reset released");
        check_cycles(N_ACQ + 6, "after reset");

        if (checks < MIN_CHECKS)
            $fatal(1, "reset test incomplete: %0d checks of at least %0d", checks, MIN_CHECKS);
        $display("%0d output checks on %0d sequencers", checks, CASES);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
