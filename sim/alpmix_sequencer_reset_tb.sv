// Alpmix sequencer reset test
`timescale 1ns / 1ps

module alpmix_sequencer_reset_tb;

    localparam realtime PERIOD = 2.304;
    localparam logic [3:0] ASLEEP = 4'b0010;

    logic clk_stopped;
    logic clk_running;
    logic en_stopped;
    logic en_running;
    logic [3:0] outputs_stopped;
    logic [3:0] outputs_running;

    int unknowns = 0;
    int wrong = 0;
    int samples = 0;

    // One copy with lo_div stopped, one with it running from unknown
    alpmix_sequencer stopped (
        .clk     (clk_stopped),
        .en      (en_stopped),
        .bias_en (outputs_stopped[3]),
        .drv_en  (outputs_stopped[2]),
        .tia_rst (outputs_stopped[1]),
        .ready   (outputs_stopped[0])
    );

    alpmix_sequencer running (
        .clk     (clk_running),
        .en      (en_running),
        .bias_en (outputs_running[3]),
        .drv_en  (outputs_running[2]),
        .tia_rst (outputs_running[1]),
        .ready   (outputs_running[0])
    );

    // Sample both copies; any unknown bit counts
    task automatic sample(string where, logic [3:0] outputs, logic [3:0] want);
        samples = samples + 1;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns = unknowns + 1;
                $display("FAIL %s at %0.3f ns: output bit %0d is %b", where, $realtime, bit_index, outputs[bit_index]);
            end
        end
        if (want !== 4'bxxxx && outputs !== want && !$isunknown(outputs)) begin
            wrong = wrong + 1;
            $display("FAIL %s at %0.3f ns: outputs %b, expected %b", where, $realtime, outputs, want);
        end
    endtask

    initial begin
        // Start every input unknown
        clk_stopped = 1'bx;
        clk_running = 1'bx;
        en_stopped = 1'bx;
        en_running = 1'bx;
        #1;
        clk_stopped = 1'b0;
        clk_running = 1'b0;
        #0.5;
        $display("outputs before reset: %b and %b", outputs_stopped, outputs_running);

        // Assert en low with no clock edge
        en_stopped = 1'b0;
        #0.1;
        sample("en low, clock stopped", outputs_stopped, ASLEEP);
        #50;
        sample("en low, clock stopped, 50 ns on", outputs_stopped, ASLEEP);

        // Raise en with the clock still stopped
        en_stopped = 1'b1;
        #10;
        sample("en high, clock stopped", outputs_stopped, ASLEEP);

        // Assert en low on the running copy between clock edges
        en_running = 1'b0;
        #0.1;
        sample("en low, clock running", outputs_running, ASLEEP);
        repeat (8) begin
            @(negedge clk_running);
            sample("en low, clock running", outputs_running, ASLEEP);
        end

        // Wake the running copy and sample every cycle
        #0.3 en_running = 1'b1;
        repeat (110) begin  // more than READY_COUNT and the two synchroniser stages
            @(negedge clk_running);
            sample("waking", outputs_running, 4'bxxxx);
        end
        sample("awake", outputs_running, 4'b1101);

        $display("samples = %0d", samples);
        $display("wrong = %0d", wrong);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    // Clock of the running copy, which starts from unknown
    initial begin
        #1.2;
        forever #(PERIOD / 2) clk_running = (clk_running === 1'b1) ? 1'b0 : 1'b1;
    end

endmodule
