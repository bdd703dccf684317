`timescale 1ns / 1ps

module wake_sequencer #(
    parameter logic [3:0] CODE_622,
    parameter logic [3:0] CODE_155,
    parameter int unsigned N_ACQ
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        mode,
    output logic        en,
    output logic        acq,
    output logic        mode_q,
    output logic [14:0] therm
);

    localparam int unsigned COUNT_BITS = N_ACQ > 1 ? $clog2(N_ACQ) : 1;
    localparam logic [15:0] THERM_622 = (16'd1 << CODE_622) - 16'd1;
    localparam logic [15:0] THERM_155 = (16'd1 << CODE_155) - 16'd1;

    logic clear_n;
    logic gclk;
    logic enable_sync;
    logic [COUNT_BITS-1:0] count;

    // enable low clears every register at once, so power-down needs no clock edge.
    // always_comb runs once at time zero after every process has started, so the registers see clear_n fall
    // even when rst_n and enable are low from the start. A continuous assignment gives them no such edge.
    always_comb clear_n = rst_n & enable;

    wake_clock_gate clock_gate (
        .clk    (clk),
        .enable (clear_n),
        .gclk   (gclk)
    );

    // enable synchroniser, en is the second stage
    always_ff @(posedge gclk or negedge clear_n) begin
        if (!clear_n) begin
            enable_sync <= 1'b0;
            en <= 1'b0;
        end else begin
            enable_sync <= 1'b1;
            en <= enable_sync;
        end
    end

    // mode latch and code
    // mode may change only while enable is low, so it has been stable for more than a clock period
    // at the edge where en rises and is sampled there without a synchroniser. enable_sync has had
    // the same whole period to settle for these registers as for en.
    always_ff @(posedge gclk or negedge clear_n) begin
        if (!clear_n) begin
            mode_q <= 1'b0;
            therm <= '0;
        end else if (enable_sync && !en) begin
            mode_q <= mode;
            therm <= mode ? THERM_622[14:0] : THERM_155[14:0];
        end
    end

    // acquisition counter
    always_ff @(posedge gclk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            acq <= 1'b1;
        end else if (en && acq) begin
            count <= count + 1'b1;
            if (count == N_ACQ - 1) acq <= 1'b0;
        end
    end

endmodule

module wake_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

    logic enable_latched;

    // enable rising at a rising clk edge can leave the latch metastable and cut a runt gclk pulse.
    // only enable_sync can act on it, because every other register then has D equal to Q, and a
    // falling enable clears them all at once.
    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gclk = clk & enable_latched;

endmodule
