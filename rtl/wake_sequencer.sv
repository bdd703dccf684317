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

    if (N_ACQ < 1) begin : n_acq_check
        $error("N_ACQ must be at least 1, because acquisition lasts N_ACQ clock cycles");
    end

    logic clear_n;
    logic gclk;
    logic enable_sync;
    logic [COUNT_BITS-1:0] count;

    // enable low clears every register at once, so power-down needs no clock edge
    assign clear_n = rst_n & enable;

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

// gate at the clock root, with enable taken in asynchronously
// The flow maps this module cell for cell (flow/clock_gate_map.v), so a change here must be made there too.
module wake_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

    logic latch_gate;
    logic enable_latched;

    // The latch opens only in a low phase of clk while enable is high, so in power-down nothing behind clk toggles.
    // A latch on the free-running clock alone draws more than the power-down budget. enable clears the latch
    // directly, and when enable rises while clk is high the latch still waits for the next low phase.
    assign latch_gate = !clk & enable;

    always_latch begin
        if (!enable) enable_latched = 1'b0;
        else if (latch_gate) enable_latched = 1'b1;
    end

    // enable rising at a rising clk edge can leave the latch metastable and cut a runt gclk pulse.
    // only enable_sync can act on it, because every other register then has D equal to Q, and a
    // falling enable clears them all at once.
    assign gclk = clk & enable_latched;

endmodule
