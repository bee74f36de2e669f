// Alpmix wake-up sequencer
`timescale 1ns / 1ps

module alpmix_sequencer #(
    parameter int BIAS_COUNT  = 1,
    parameter int DRIVE_COUNT = 32,
    parameter int RESET_COUNT = 36,
    // ready follows the slowest output settling over the whole range, near 225 ns at ss,
    // 1.32 V, 105 C, with about 15 ns to spare
    parameter int READY_COUNT = 98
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
    logic [WIDTH-1:0] count_next;

    // Synchronise the release of en
    always_ff @(posedge clk or negedge en) begin
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end

    // Count lo_div cycles and saturate at ready
    // A count above READY_COUNT, possible only at power-up, is pulled back to it.
    always_comb begin
        if (!sync[1])                          count_next = '0;
        else if (count >= WIDTH'(READY_COUNT)) count_next = WIDTH'(READY_COUNT);
        else                                   count_next = count + 1'b1;
    end

    always_ff @(posedge clk or negedge en) begin
        if (!en) count <= '0;
        else     count <= count_next;
    end

    // Register every output from the next count
    // Registered outputs cannot glitch when the count carries. Decoding the next count keeps
    // each output on the clock edge where the count reaches its step.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            bias_en <= 1'b0;
            drv_en  <= 1'b0;
            tia_rst <= 1'b1;
            ready   <= 1'b0;
        end else begin
            bias_en <= count_next >= WIDTH'(BIAS_COUNT);
            drv_en  <= count_next >= WIDTH'(DRIVE_COUNT);
            tia_rst <= count_next <  WIDTH'(RESET_COUNT);
            ready   <= count_next >= WIDTH'(READY_COUNT);
        end
    end

endmodule
