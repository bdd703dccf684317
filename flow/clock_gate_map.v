// the clock gate of rtl/wake_sequencer.sv, cell for cell
// clk reaches only plain inputs (nor2b A, and2 A), which have no internal power of their own, so nothing toggles
// in power-down. Synthesis folds the latch's clear into its gate and puts clk on an inverting input.
module wake_clock_gate (input clk, input enable, output gclk);
    wire latch_gate;
    wire enable_latched;

    sg13g2_nor2b_1 latch_gate_cell (
        .A(clk),
        .B_N(enable),
        .Y(latch_gate)
    );

    sg13g2_dlhrq_1 latch (
        .D(1'b1),
        .GATE(latch_gate),
        .RESET_B(enable),
        .Q(enable_latched)
    );

    sg13g2_and2_1 gate (
        .A(clk),
        .B(enable_latched),
        .X(gclk)
    );
endmodule
