// =============================================================================
// pantherm_logic_tb.sv    conversion control around the real-number model
// =============================================================================

`timescale 1ns / 1ps

module pantherm_logic_tb;

    localparam real CLK_PERIOD = 50.0;
    localparam int  FULL_COUNT = 8192;
    localparam int  TEST_COUNT = 64;
    localparam int  FULL_SCALE = 8191;
    localparam int  WAKE       = 512;

    logic        clk       = 1'b0;
    logic        rst_n     = 1'bx;
    logic        start     = 1'b0;
    logic        test_mode = 1'b0;
    logic        osc_ptat;
    logic        osc_ref;
    logic        run;
    logic        pd;
    logic [12:0] code;
    logic        done;
    logic        busy;
    logic        osc_ptat_o;
    logic        osc_ref_o;

    int failures          = 0;
    int checks            = 0;
    int saturated         = 0;
    bit expect_saturation = 1'b0;
    bit monitoring        = 1'b0;

    pantherm_model model (
        .run      (run),
        .pd       (pd),
        .osc_ptat (osc_ptat),
        .osc_ref  (osc_ref)
    );

    pantherm_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .test_mode  (test_mode),
        .osc_ptat   (osc_ptat),
        .osc_ref    (osc_ref),
        .run        (run),
        .pd         (pd),
        .code       (code),
        .done       (done),
        .busy       (busy),
        .osc_ptat_o (osc_ptat_o),
        .osc_ref_o  (osc_ref_o)
    );

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Icarus reports every concatenation as unknown to $isunknown, so the
    // reduction is used instead.
    function automatic bit outputs_unknown();
        return (^{run, pd, code, done, busy, osc_ptat_o, osc_ref_o}) === 1'bx;
    endfunction

    function automatic real mu();
        return model.half_ptat / model.half_ref;
    endfunction

    // outputs on every clock
    logic        done_before = 1'b0;
    logic [12:0] code_before = 13'd0;

    always @(posedge clk) begin
        if (monitoring) begin
            if (outputs_unknown()) check(1'b0, "unknown output");
            if (done && busy) check(1'b0, "done and busy both high");
            if (done && done_before && code !== code_before)
                check(1'b0, $sformatf("code moved from %0d to %0d while done was high", code_before, code));
            if (pd !== !busy) check(1'b0, $sformatf("pd %b with busy %b", pd, busy));
        end
        done_before <= done;
        code_before <= code;
    end

    // power-down against run
    int wake_clocks = 0;

    always @(posedge clk) wake_clocks++;
    always @(negedge pd) wake_clocks = 0;

    always @(posedge run) begin
        if (monitoring)
            check(wake_clocks == WAKE, $sformatf("run rose %0d clocks after pd fell, %0d expected", wake_clocks, WAKE));
    end

    always @(pd or run) begin
        #0.01;
        if (monitoring && pd === 1'b1 && run === 1'b1) check(1'b0, "pd high while run is high");
    end

    always @(posedge done) begin
        #0.01;
        if (monitoring) check(pd === 1'b1, "pd not high with done");
    end

    // gated clocks of the clk domain
    int busy_edges     = 0;
    int sequence_edges = 0;

    always @(posedge dut.busy_clk)     busy_edges++;
    always @(posedge dut.sequence_clk) sequence_edges++;

    // test outputs
    int ptat_out_edges = 0;
    int ref_out_edges  = 0;

    always @(posedge osc_ptat_o) ptat_out_edges++;
    always @(posedge osc_ref_o)  ref_out_edges++;

    always @(osc_ptat or osc_ref or osc_ptat_o or osc_ref_o or test_mode) begin
        #0.01;
        if (monitoring) begin
            if (!test_mode && (osc_ptat_o !== 1'b0 || osc_ref_o !== 1'b0))
                check(1'b0, "oscillator output not low outside test mode");
            if (test_mode && (osc_ptat_o !== osc_ptat || osc_ref_o !== osc_ref))
                check(1'b0, "oscillator output does not follow its oscillator in test mode");
        end
    end

    // -------------------------------------------------------------------------
    // Host actions
    // -------------------------------------------------------------------------

    task automatic check_idle(input string label);
        check(!run && pd && !busy && !done && code == 13'd0, $sformatf("%s: outputs not cleared", label));
    endtask

    // no edge on either gated clock while idle
    task automatic check_gates_closed(input string label);
        busy_edges     = 0;
        sequence_edges = 0;
        repeat (50) @(negedge clk);
        check(busy_edges == 0 && sequence_edges == 0,
              $sformatf("%s: %0d and %0d gated clock edges in idle", label, busy_edges, sequence_edges));
        check(!run && pd && !busy, $sformatf("%s: not idle", label));
    endtask

    // every flop of the oscillator domains back in reset
    task automatic check_oscillator_domains(input string label);
        check(dut.ptat_rst_n === 1'b0 && dut.ref_rst_n === 1'b0,
              $sformatf("%s: oscillator domains not held in reset", label));
        check(dut.settled === 1'b0 && dut.gate === 1'b0 && dut.reference_count === 13'd0,
              $sformatf("%s: PTAT domain not cleared", label));
        check(dut.gate_sync === 2'b00 && dut.measure_count === 13'd0 && dut.gate_seen === 1'b0
              && dut.finished_ref === 1'b0,
              $sformatf("%s: VREF domain not cleared", label));
        check(osc_ptat === 1'b0 && osc_ref === 1'b0, $sformatf("%s: oscillators not stopped", label));
    endtask

    task automatic release_reset(input string label);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check(!run && pd && !busy && !done, $sformatf("%s: not idle after reset", label));
    endtask

    // clock cycles that a conversion may take, with margin
    function automatic int conversion_cycles();
        real periods;
        periods = (test_mode ? TEST_COUNT : FULL_COUNT) + 20;
        return int'(periods * 2.0 * model.half_ptat * 1e9 / CLK_PERIOD) + WAKE + 200;
    endfunction

    task automatic wait_done(input string label, output bit finished);
        int cycles;
        int limit;
        limit  = conversion_cycles();
        cycles = 0;
        finished = 1'b0;
        while (!finished && cycles < limit) begin
            @(posedge clk);
            #1;
            cycles++;
            finished = (done === 1'b1);
        end
        check(finished, $sformatf("%s: no done within %0d clocks", label, limit));
    endtask

    task automatic check_code(input string label);
        real expected;
        real error;
        expected = (test_mode ? TEST_COUNT : FULL_COUNT) * mu();
        if (expected >= FULL_SCALE + 1) begin
            saturated++;
            check(code == FULL_SCALE, $sformatf("%s: code %0d, saturation at %0d expected", label, code, FULL_SCALE));
            $display("%-30s code %4d  expected %9.3f (saturated)", label, code, expected);
        end else begin
            error = code - expected;
            check(error >= -1.0 && error <= 1.0, $sformatf("%s: code %0d against %0.3f", label, code, expected));
            $display("%-30s code %4d  expected %9.3f  error %+6.3f", label, code, expected, error);
        end
    endtask

    // start high for exactly one rising clock edge
    task automatic pulse_start();
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
    endtask

    task automatic convert(input string label);
        bit finished;
        @(negedge clk);
        pulse_start();
        check(busy && !pd && !run && !done, $sformatf("%s: start not accepted", label));
        wait_done(label, finished);
        if (finished) begin
            check(!busy && !run && pd, $sformatf("%s: busy, run or pd wrong with done", label));
            check_code(label);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        bit finished;

        expect_saturation = $test$plusargs("expect_saturation");
        #1;
        $display("half periods %0.3f ns (PTAT) and %0.3f ns (VREF), mu %0.6f",
                 model.half_ptat * 1e9, model.half_ref * 1e9, mu());

        // reset from unknown, clock running
        #100;
        rst_n = 1'b0;
        #1;
        check(!outputs_unknown(), "unknown output in reset");
        check_idle("power-up reset");
        check_oscillator_domains("power-up reset");
        monitoring = 1'b1;
        release_reset("power-up reset");
        check_gates_closed("power-up reset");

        // test mode, oscillators on the pins
        test_mode = 1'b1;
        @(negedge clk);
        ptat_out_edges = 0;
        ref_out_edges  = 0;
        convert("test mode");
        check(ptat_out_edges >= TEST_COUNT && ref_out_edges >= int'(TEST_COUNT * mu()) - 1,
              $sformatf("test mode: %0d and %0d edges on the oscillator pins", ptat_out_edges, ref_out_edges));
        test_mode = 1'b0;

        // back to back, second start on the first clock after done
        @(negedge clk);
        ptat_out_edges = 0;
        ref_out_edges  = 0;
        convert("full, first");
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
        check(busy && !pd && !run && !done, "start on the first clock after done not accepted");

        // start while busy is ignored, in the wake-up wait and in the count
        repeat (200) @(negedge clk);
        pulse_start();
        check(busy && !pd && !run, "start in the wake-up wait disturbed it");
        repeat (2000) @(negedge clk);
        pulse_start();
        check(busy && run, "start while busy disturbed the conversion");
        wait_done("full, back to back", finished);
        if (finished) check_code("full, back to back");
        repeat (100) @(negedge clk);
        check(!busy && !run && pd && done, "start while busy was kept and run later");
        check(ptat_out_edges == 0 && ref_out_edges == 0,
              $sformatf("full mode: %0d and %0d edges on the oscillator pins", ptat_out_edges, ref_out_edges));
        check_gates_closed("after a conversion");

        // rst_n in the wake-up wait, off the clock edge
        @(negedge clk);
        pulse_start();
        repeat (300) @(negedge clk);
        check(busy && !pd && !run, "not waiting before the reset");
        #13;
        rst_n = 1'b0;
        #1;
        check_idle("reset in the wake-up wait");
        check_oscillator_domains("reset in the wake-up wait");
        release_reset("reset in the wake-up wait");
        repeat (WAKE + 20) @(negedge clk);
        check(!run && pd && !busy, "run rose after a reset in the wake-up wait");
        check_gates_closed("reset in the wake-up wait");
        convert("full, after reset in the wait");

        // rst_n in mid-conversion, off the clock edge
        @(negedge clk);
        pulse_start();
        repeat (20000) @(negedge clk);
        check(busy && run && dut.gate === 1'b1, "conversion not counting before the reset");

        // only the busy gate runs through the count
        busy_edges     = 0;
        sequence_edges = 0;
        repeat (1000) @(negedge clk);
        check(busy_edges == 1000 && sequence_edges == 0,
              $sformatf("count: %0d busy and %0d sequence clock edges in 1000 clocks", busy_edges, sequence_edges));
        #13;
        rst_n = 1'b0;
        #1;
        check_idle("reset in mid-conversion");
        check_oscillator_domains("reset in mid-conversion");
        check(dut.clk_reset_sync === 2'b00 && dut.finished_sync === 2'b00,
              "reset in mid-conversion: clk domain not cleared");
        release_reset("reset in mid-conversion");
        convert("full, after reset");

        // short conversion after the reset, test mode again
        test_mode = 1'b1;
        convert("test mode, after reset");
        test_mode = 1'b0;

        check(model.early_runs == 0, $sformatf("the model saw %0d runs before the wake-up had ended",
                                               model.early_runs));
        if (expect_saturation)
            check(saturated > 0, "no conversion saturated, although the plusargs should saturate it");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A wait on a signal that never moves ends here, not in a hang.
    initial begin
        #1;
        #(10.0 * (FULL_COUNT + 100) * 2.0 * model.half_ptat * 1e9);
        check(1'b0, "testbench time-out");
        $display("failures = %0d", failures);
        $fatal(1, "testbench time-out");
    end

endmodule
