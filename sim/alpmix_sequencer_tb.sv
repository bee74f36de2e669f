// Alpmix sequencer testbench
`timescale 1ns / 1ps

module alpmix_sequencer_tb;

    localparam realtime PERIOD = 2.304;
    localparam int STAGES = 2;
    localparam int BIAS_COUNT = 1;
    localparam int DRIVE_COUNT = 32;
    localparam int RESET_COUNT = 36;
    localparam int READY_COUNT = 98;
    localparam int ACTIVE_EDGES = STAGES + READY_COUNT;
    localparam logic [3:0] ASLEEP = 4'b0010;
    localparam logic [3:0] AWAKE = 4'b1101;

    logic clk = 1'b0;
    logic en;
    logic running = 1'b0;
    logic checking = 1'b0;
    logic bias_en, drv_en, tia_rst, ready;
    logic [3:0] outputs;
    logic [3:0] outputs_before = 4'bxxxx;

    int failures = 0;
    int checks = 0;
    int edges = 0;
    realtime last_edge = 0;
    int changes [4];
    realtime pending [$];
    logic [6:0] start_count;
    logic [1:0] start_sync;
    logic [3:0] start_outputs;
    string scenario = "start";
    string names [4] = '{"ready", "tia_rst", "drv_en", "bias_en"};

    alpmix_sequencer dut (
        .clk     (clk),
        .en      (en),
        .bias_en (bias_en),
        .drv_en  (drv_en),
        .tia_rst (tia_rst),
        .ready   (ready)
    );

    assign outputs = {bias_en, drv_en, tia_rst, ready};

    // Clock that can stop at either level
    always begin
        #(PERIOD / 2);
        if (running) clk = ~clk;
    end

    // Reference model of the edges since en rose
    always @(posedge clk) begin
        last_edge = $realtime;
        if (en === 1'b1) edges = edges + 1;
    end

    always @(negedge en) edges = 0;

    function automatic logic [3:0] expected(int count, logic enable);
        if (enable !== 1'b1) return ASLEEP;
        return {count >= STAGES + BIAS_COUNT, count >= STAGES + DRIVE_COUNT,
                count < STAGES + RESET_COUNT, count >= STAGES + READY_COUNT};
    endfunction

    function automatic string level_name(int level);
        return level ? "high" : "low";
    endfunction

    // Count failures, printing the first few
    task automatic fail(string message);
        failures = failures + 1;
        if (failures <= 20)
            $display("FAIL %s at %0.3f ns: %s", scenario, $realtime, message);
    endtask

    task automatic check(string where);
        logic [3:0] want;
        want = expected(edges, en);
        checks = checks + 1;
        if (outputs !== want)
            fail($sformatf("%s: outputs %b, model %b after %0d edges", where, outputs, want, edges));
    endtask

    // Compare with the model between clock edges
    always @(negedge clk) begin
        if (checking) begin
            check("mid-cycle");
            flush_changes();
        end
    end

    // Note each output change of a wake
    // A change must fall on a clock edge, which flush_changes checks at the next falling edge.
    always @(outputs) begin
        if (checking && en === 1'b1) begin
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (outputs[bit_index] !== outputs_before[bit_index])
                    changes[bit_index] = changes[bit_index] + 1;
            pending.push_back($realtime);
        end
        outputs_before = outputs;
    end

    task automatic flush_changes();
        while (pending.size() > 0) begin
            realtime at = pending.pop_front();
            checks = checks + 1;
            if (at != last_edge)
                fail($sformatf("an output changed at %0.3f ns, off the clock edge at %0.3f ns", at, last_edge));
        end
    endtask

    // Each output moves at most once a wake, and only if the model moved it
    task automatic close_wake();
        logic [3:0] want;
        flush_changes();
        want = expected(edges, 1'b1);
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            checks = checks + 1;
            if (changes[bit_index] != int'(want[bit_index] != ASLEEP[bit_index]))
                fail($sformatf("%s changed %0d times in a wake of %0d edges",
                               names[bit_index], changes[bit_index], edges));
        end
    endtask

    task automatic open_wake();
        for (int bit_index = 0; bit_index < 4; bit_index++) changes[bit_index] = 0;
        pending.delete();
    endtask

    // Raise en between clock edges, after the given delay from a falling edge
    task automatic raise_en(realtime offset);
        if (running) @(negedge clk);
        #(offset);
        open_wake();
        en = 1'b1;
    endtask

    // Drop en and expect the outputs to clear with no clock edge
    task automatic drop_en(string where);
        #0.25;
        close_wake();
        en = 1'b0;
        #0.01;
        check({where, ", en low"});
        checks = checks + 1;
        if (outputs !== ASLEEP) fail($sformatf("%s: outputs %b 10 ps after en fell", where, outputs));
    endtask

    task automatic run_edges(int count);
        repeat (count) @(negedge clk);
    endtask

    // Wake from reset and check every count
    task automatic wake_sequence();
        scenario = "wake";
        raise_en(0.4);
        for (int edge_count = 1; edge_count <= ACTIVE_EDGES + 8; edge_count++) begin
            @(negedge clk);
            if (edge_count == STAGES + BIAS_COUNT && bias_en !== 1'b1) fail("bias_en not raised at its count");
            if (edge_count == STAGES + DRIVE_COUNT && drv_en !== 1'b1) fail("drv_en not raised at its count");
            if (edge_count == STAGES + RESET_COUNT && tia_rst !== 1'b0) fail("tia_rst not released at its count");
            if (edge_count == STAGES + READY_COUNT && ready !== 1'b1) fail("ready not raised at its count");
        end
        drop_en("after ready");
        run_edges(3);
    endtask

    // Drop en after every number of edges, in both clock phases
    task automatic every_step();
        for (int count = 0; count <= ACTIVE_EDGES + 2; count++) begin
            for (int phase = 0; phase < 2; phase++) begin
                scenario = $sformatf("en falls after %0d edges, clock %s", count, level_name(phase));
                raise_en(0.3);
                run_edges(count);
                if (phase) @(posedge clk);
                #0.5;
                drop_en("step");
                run_edges(2);
            end
        end
    endtask

    // Short low pulses on en while awake and during the wake
    task automatic en_glitches();
        realtime widths [3] = '{0.01, 0.2, 0.9};
        foreach (widths[index]) begin
            scenario = $sformatf("en glitch of %0.2f ns when awake", widths[index]);
            raise_en(0.2);
            run_edges(ACTIVE_EDGES + 2);
            glitch(widths[index]);
            run_edges(ACTIVE_EDGES + 4);
            drop_en("after the glitch");
            run_edges(2);

            scenario = $sformatf("en glitch of %0.2f ns at drv_en", widths[index]);
            raise_en(0.2);
            run_edges(STAGES + DRIVE_COUNT);
            @(posedge clk);
            #0.3;
            glitch(widths[index]);
            run_edges(ACTIVE_EDGES + 4);
            drop_en("after the glitch");
            run_edges(2);
        end
    endtask

    task automatic glitch(realtime width);
        #0.25;
        close_wake();
        en = 1'b0;
        #(width / 2);
        check("during the glitch");
        #(width / 2);
        open_wake();
        en = 1'b1;
    endtask

    // Power-down with lo_div stopped at either level
    task automatic stopped_clock();
        for (int level = 0; level < 2; level++) begin
            scenario = $sformatf("clock stopped %s when awake", level_name(level));
            raise_en(0.2);
            run_edges(ACTIVE_EDGES + 2);
            if (level) @(posedge clk);
            #0.3;
            running = 1'b0;
            #20;
            check("clock stopped, en high");
            drop_en("clock stopped");
            #50;
            check("clock stopped, en low");

            scenario = $sformatf("en rises with the clock stopped %s", level_name(level));
            open_wake();
            en = 1'b1;
            #50;
            check("clock stopped, en high again");
            running = 1'b1;
            run_edges(ACTIVE_EDGES + 4);
            drop_en("clock running again");
            run_edges(2);
        end

        scenario = "clock stopped between drv_en and the TIA release";
        raise_en(0.2);
        run_edges(STAGES + DRIVE_COUNT + 1);
        running = 1'b0;
        #20;
        check("clock stopped mid-wake");
        drop_en("clock stopped mid-wake");
        #20;
        check("clock stopped mid-wake, en low");
        running = 1'b1;
        run_edges(2);
    endtask

    // Reach the active state from arbitrary power-up states with en high
    task automatic power_up_states();
        int unsettled = 0;
        checking = 1'b0;
        scenario = "power-up state";
        en = 1'b1;
        for (int count = 0; count < 128; count++) begin
            for (int sync = 0; sync < 4; sync++) begin
                @(negedge clk);
                start_count = count;
                start_sync = sync;
                start_outputs = {count[2:0], sync[0]};
                force dut.count = start_count;
                force dut.sync = start_sync;
                force dut.bias_en = start_outputs[3];
                force dut.drv_en = start_outputs[2];
                force dut.tia_rst = start_outputs[1];
                force dut.ready = start_outputs[0];
                #0.01;
                release dut.count;
                release dut.sync;
                release dut.bias_en;
                release dut.drv_en;
                release dut.tia_rst;
                release dut.ready;
                run_edges(ACTIVE_EDGES + 3);
                checks = checks + 1;
                if (outputs !== AWAKE) begin
                    unsettled = unsettled + 1;
                    fail($sformatf("count %0d, sync %0d: outputs %b, not awake", count, sync, outputs));
                end
            end
        end
        en = 1'b0;
        #0.01;
        checks = checks + 1;
        if (outputs !== ASLEEP) fail("outputs did not clear after the power-up states");
        edges = 0;
        run_edges(2);
        $display("power-up states: %0d of 512 did not reach the active state", unsettled);
    endtask

    initial begin
        en = 1'bx;
        #1 en = 1'b0;
        #0.01;
        checks = checks + 1;
        if (outputs !== ASLEEP) fail($sformatf("outputs %b after the first en low", outputs));
        running = 1'b1;
        run_edges(3);
        checking = 1'b1;

        // Run each scenario
        $display("wake sequence");
        wake_sequence();
        $display("en falling after every edge");
        every_step();
        $display("glitches on en");
        en_glitches();
        $display("clock stopped");
        stopped_clock();
        $display("power-up states");
        power_up_states();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #2ms;
        $display("FAIL time-out");
        $fatal(1);
    end

endmodule
