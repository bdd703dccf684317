`timescale 1ns / 1ps

module wake_sequencer_tb #(
    parameter logic [3:0] CODE_622,
    parameter logic [3:0] CODE_155,
    parameter int unsigned N_ACQ
);

    localparam realtime PERIOD = 12.86;
    localparam int unsigned SCENES = 10;
    localparam int unsigned MIN_CHECKS = 2500 + 150 * N_ACQ;
    localparam realtime TIME_OUT = 100000.0;

    // rst_n and enable start unknown and fall after time zero, so the first clear is an edge that every register
    // is already waiting on
    logic clk = 1'b0;
    logic rst_n;
    logic enable;
    logic mode = 1'b0;
    logic en;
    logic acq;
    logic mode_q;
    logic [14:0] therm;

    realtime phases [5] = '{0.1, 2.5, 6.53, 8.9, 12.76};
    bit clock_running = 1'b1;
    string scene = "power-up";
    int unsigned scenes_done = 0;
    int unsigned checks = 0;
    int unsigned failures = 0;

    wake_sequencer #(.CODE_622(CODE_622), .CODE_155(CODE_155), .N_ACQ(N_ACQ)) dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .mode(mode),
        .en(en), .acq(acq), .mode_q(mode_q), .therm(therm)
    );

    // clock, stopped only at the end of a cycle so it rests low
    always begin
        #(PERIOD / 2);
        if (clock_running || clk) clk = ~clk;
    end

    // reference model
    // cycle counts the rising clock edges since the sequencer woke. The first edge that counts is the first one
    // after a low clock phase in which reset was released and enable was high.
    int unsigned cycle = 0;
    bit counting = 1'b0;
    logic latched_mode = 1'b0;
    int unsigned wakes [2] = '{0, 0};
    int unsigned releases [2] = '{0, 0};

    always @(rst_n, enable) begin
        if (!(rst_n && enable)) begin
            cycle = 0;
            counting = 1'b0;
        end else if (!clk) begin
            counting = 1'b1;
        end
    end

    always @(negedge clk) begin
        if (rst_n && enable) counting = 1'b1;
    end

    always @(posedge clk) begin
        if (counting) begin
            cycle++;
            if (cycle == 2) begin
                latched_mode = mode;
                wakes[mode]++;
            end
            if (cycle == N_ACQ + 2) releases[latched_mode]++;
        end
    end

    function automatic logic [14:0] thermometer(logic [3:0] code);
        logic [14:0] word = '0;
        for (int i = 0; i < 15; i++) word[i] = i < code;
        return word;
    endfunction

    // checks
    task automatic compare(string name, logic [14:0] actual, logic [14:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("%.2f ns, %s: %s is %0h, model %0h", $realtime, scene, name, actual, expected);
        end
    endtask

    task automatic check_outputs;
        bit awake = cycle >= 2;
        compare("en", en, awake);
        compare("acq", acq, cycle < N_ACQ + 2);
        compare("mode_q", mode_q, awake && latched_mode);
        compare("therm", therm, awake ? thermometer(latched_mode ? CODE_622 : CODE_155) : '0);
    endtask

    always @(clk) #(PERIOD / 4) check_outputs();

    // stimulus
    task automatic settle;
        #0.1 check_outputs();
    endtask

    task automatic set_enable(logic value);
        enable = value;
        settle();
    endtask

    task automatic set_reset_n(logic value);
        rst_n = value;
        settle();
    endtask

    task automatic set_mode(logic value);
        mode = value;
        settle();
    endtask

    task automatic cycles(int unsigned count);
        repeat (count) @(posedge clk);
    endtask

    task automatic at_phase(realtime phase);
        @(posedge clk);
        #(phase);
    endtask

    task automatic stopped(int unsigned periods);
        repeat (periods) #(PERIOD) check_outputs();
    endtask

    task automatic finish_scene;
        at_phase(8.9);
        set_enable(1'b0);
        cycles(3);
        scenes_done++;
    endtask

    // scenes
    initial begin
        #1 set_enable(1'b0);
        set_reset_n(1'b0);
        cycles(4);
        #1.7 set_reset_n(1'b1);
        cycles(4);
        scenes_done++;

        foreach (phases[i]) begin
            for (int m = 1; m >= 0; m--) begin
                scene = $sformatf("mode %0d, enable %.2f ns after the clock edge", m, phases[i]);
                #1 set_mode(m);
                at_phase(phases[i]);
                set_enable(1'b1);
                cycles(N_ACQ + 6);
                at_phase(phases[(i + 2) % 5]);
                set_enable(1'b0);
                cycles(3);
            end
        end
        scenes_done++;

        scene = "mode toggled while enabled";
        #1 set_mode(1'b1);
        at_phase(2.5);
        set_enable(1'b1);
        cycles(3);
        at_phase(8.9);
        set_mode(1'b0);
        at_phase(2.5);
        set_mode(1'b1);
        at_phase(0.1);
        set_mode(1'b0);
        cycles(N_ACQ);
        at_phase(6.53);
        set_mode(1'b1);
        at_phase(12.76);
        set_mode(1'b0);
        cycles(2);
        at_phase(8.9);
        set_enable(1'b0);
        cycles(2);
        at_phase(2.5);
        set_enable(1'b1);
        cycles(3);
        at_phase(8.9);
        set_mode(1'b1);
        cycles(N_ACQ);
        at_phase(0.1);
        set_mode(1'b0);
        cycles(2);
        at_phase(2.5);
        set_mode(1'b1);
        finish_scene();

        // mode and enable raised on one edge must latch the new mode
        for (int m = 1; m >= 0; m--) begin
            scene = $sformatf("mode %0d raised with enable", m);
            #1 set_mode(!m);
            at_phase(0.1);
            mode = m;
            set_enable(1'b1);
            cycles(N_ACQ + 4);
            finish_scene();
        end

        scene = "enable dropped during acquisition";
        at_phase(0.1);
        set_enable(1'b1);
        cycles(5);
        at_phase(2.5);
        set_enable(1'b0);
        cycles(2);
        at_phase(6.53);
        set_enable(1'b1);
        cycles(4);
        at_phase(8.9);
        set_enable(1'b0);
        #1.9 set_enable(1'b1);
        cycles(3);
        at_phase(0.5);
        set_enable(1'b0);
        #1.9 set_enable(1'b1);
        cycles(N_ACQ);
        at_phase(8.9);
        set_enable(1'b0);
        cycles(2);
        at_phase(12.76);
        set_enable(1'b1);
        cycles(N_ACQ + 4);
        finish_scene();

        scene = "enable dropped after release";
        #1 set_mode(1'b0);
        at_phase(2.5);
        set_enable(1'b1);
        cycles(N_ACQ + 2);
        at_phase(0.1);
        set_enable(1'b0);
        cycles(3);
        at_phase(8.9);
        set_enable(1'b1);
        cycles(N_ACQ + 5);
        at_phase(6.53);
        set_enable(1'b0);
        #4 set_enable(1'b1);
        cycles(N_ACQ + 4);
        finish_scene();

        scene = "reset in mid-burst";
        #1 set_mode(1'b1);
        at_phase(0.1);
        set_enable(1'b1);
        cycles(5);
        at_phase(8.9);
        set_reset_n(1'b0);
        cycles(2);
        at_phase(2.5);
        set_reset_n(1'b1);
        cycles(N_ACQ + 4);
        at_phase(2.5);
        set_reset_n(1'b0);
        #1.9 set_reset_n(1'b1);
        cycles(N_ACQ + 4);
        at_phase(6.53);
        set_reset_n(1'b0);
        at_phase(0.1);
        set_enable(1'b0);
        cycles(2);
        at_phase(8.9);
        set_reset_n(1'b1);
        cycles(2);
        at_phase(2.5);
        set_enable(1'b1);
        cycles(N_ACQ + 4);
        finish_scene();

        scene = "clock stopped in power-down";
        #1 set_mode(1'b1);
        at_phase(0.1);
        set_enable(1'b1);
        cycles(N_ACQ + 4);
        at_phase(2.5);
        set_enable(1'b0);
        clock_running = 1'b0;
        stopped(20);
        set_mode(1'b0);
        stopped(2);
        set_enable(1'b1);
        stopped(5);
        clock_running = 1'b1;
        cycles(N_ACQ + 4);
        scenes_done++;

        // enable dropped with the clock already stopped must still power down
        scene = "enable dropped with the clock stopped";
        clock_running = 1'b0;
        stopped(5);
        set_enable(1'b0);
        stopped(5);
        set_mode(1'b1);
        clock_running = 1'b1;
        cycles(3);
        at_phase(8.9);
        set_enable(1'b1);
        cycles(N_ACQ + 4);
        finish_scene();

        if (scenes_done != SCENES || checks < MIN_CHECKS
                || wakes[0] < 8 || wakes[1] < 8 || releases[0] < 8 || releases[1] < 8)
            $fatal(1, "bench incomplete: %0d of %0d scenes, %0d checks, wakes %0d and %0d, releases %0d and %0d",
                   scenes_done, SCENES, checks, wakes[1], wakes[0], releases[1], releases[0]);
        $display("%0d checks, %0d and %0d wakes, %0d and %0d releases (622 and 155 modes)",
                 checks, wakes[1], wakes[0], releases[1], releases[0]);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIME_OUT);
        $fatal(1, "time-out in scene %s", scene);
    end

endmodule
