`timescale 1ns / 1ps

// Two sequencers in one co-simulation, one for each receiver of a bench. ngspice can load only one
// Icarus instance in a run, so the benches that hold both modes share this wrapper.
module sequencer_pair #(
    parameter logic [3:0] CODE_622,
    parameter logic [3:0] CODE_155,
    parameter int unsigned N_ACQ
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable_a,
    input  logic        mode_a,
    input  logic        enable_b,
    input  logic        mode_b,
    output logic        en_a,
    output logic        acq_a,
    output logic        mode_q_a,
    output logic [14:0] therm_a,
    output logic        en_b,
    output logic        acq_b,
    output logic        mode_q_b,
    output logic [14:0] therm_b
);

    wake_sequencer #(.CODE_622(CODE_622), .CODE_155(CODE_155), .N_ACQ(N_ACQ)) sequencer_a (
        .clk(clk), .rst_n(rst_n), .enable(enable_a), .mode(mode_a),
        .en(en_a), .acq(acq_a), .mode_q(mode_q_a), .therm(therm_a)
    );

    wake_sequencer #(.CODE_622(CODE_622), .CODE_155(CODE_155), .N_ACQ(N_ACQ)) sequencer_b (
        .clk(clk), .rst_n(rst_n), .enable(enable_b), .mode(mode_b),
        .en(en_b), .acq(acq_b), .mode_q(mode_q_b), .therm(therm_b)
    );

endmodule
