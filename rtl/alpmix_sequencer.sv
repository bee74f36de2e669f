// Alpmix wake-up sequencer
`timescale 1ns / 1ps

module alpmix_sequencer #(
    parameter int BIAS_COUNT  = 1,
    parameter int DRIVE_COUNT = 32,
    parameter int RESET_COUNT = 36,
    parameter int READY_COUNT = 80
) (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic drv_en,
    output logic tia_rst,
    output logic ready
);

    localparam int WIDTH = $clog2(READY_COUNT + 1);

    logic [1:0]       sync;
    logic [WIDTH-1:0] count;

    // Synchronise the release of en; en low clears at once
    always_ff @(posedge clk or negedge en) begin
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end

    // Count lo_div cycles and saturate at ready
    always_ff @(posedge clk or negedge en) begin
        if (!en)                         count <= '0;
        else if (!sync[1])               count <= '0;
        else if (count < WIDTH'(READY_COUNT)) count <= count + 1'b1;
    end

    // Decode every output from the one count
    assign bias_en = en && (count >= WIDTH'(BIAS_COUNT));
    assign drv_en  = en && (count >= WIDTH'(DRIVE_COUNT));
    assign tia_rst = !en || (count < WIDTH'(RESET_COUNT));
    assign ready   = en && (count >= WIDTH'(READY_COUNT));

endmodule
