// Sequencer wrapper for ngspice co-simulation
`timescale 1ns / 1ps

module alpmix_sequencer_cosim (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic drv_en,
    output logic tia_rst,
    output logic ready
);

    logic en_level;

    // Replay the starting level of en as an edge
    // d_cosim sets the inputs before any process waits, so an en that starts low
    // never makes the negedge that the asynchronous reset needs. Silicon sees the
    // reset as a level, so the wrapper starts high and follows en 1 ps later.
    initial en_level = 1'b1;
    always @(en) en_level = en;
    initial #0.001 en_level = en;

    alpmix_sequencer sequencer (
        .clk     (clk),
        .en      (en_level),
        .bias_en (bias_en),
        .drv_en  (drv_en),
        .tia_rst (tia_rst),
        .ready   (ready)
    );

endmodule
