// =============================================================================
// pantherm_ctrl_tb.sv    self-checking testbench of the conversion control
// =============================================================================

`timescale 1ns / 1ps

module pantherm_ctrl_tb;

    localparam real CLK_PERIOD = 50.0;
    localparam int  FULL_COUNT = 8192;
    localparam int  TEST_COUNT = 64;
    localparam int  FULL_SCALE = 8191;
    localparam int  WAKE       = 512;

    logic        clk       = 1'b0;
    logic        rst_n;
    logic        start     = 1'b0;
    logic        test_mode = 1'b1;
    logic        osc_ptat  = 1'b0;
    logic        osc_ref   = 1'b0;
    logic        run;
    logic        pd;
    logic [12:0] code;
    logic        done;
    logic        busy;
    logic        osc_ptat_o;
    logic        osc_ref_o;

    real ptat_period = 880.0;
    real ref_period  = 1240.0;
    int  failures    = 0;
    int  checks      = 0;
    int  seed        = 7;
    bit  reset_seen  = 1'b0;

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
    // Oscillators
    // -------------------------------------------------------------------------

    // Each starts from rest a random fraction of a period after run rises,
    // and leaves a runt pulse when it stops, as a ramp converter can.
    always @(posedge run) begin : ptat_oscillator
        #($urandom(seed) % 1000 * ptat_period / 1000.0);
        forever begin
            osc_ptat = 1'b1;
            #(ptat_period / 2.0);
            osc_ptat = 1'b0;
            #(ptat_period / 2.0);
        end
    end

    always @(posedge run) begin : ref_oscillator
        #($urandom(seed) % 1000 * ref_period / 1000.0);
        forever begin
            osc_ref = 1'b1;
            #(ref_period / 2.0);
            osc_ref = 1'b0;
            #(ref_period / 2.0);
        end
    end

    always @(negedge run) begin
        disable ptat_oscillator;
        disable ref_oscillator;
        osc_ptat = 1'b0;
        osc_ref  = 1'b0;
        #3;
        osc_ptat = 1'b1;
        osc_ref  = 1'b1;
        #2;
        osc_ptat = 1'b0;
        osc_ref  = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // Icarus reports every concatenation as unknown to $isunknown, so the
    // reduction is used instead.
    function automatic bit outputs_unknown();
        return (^{run, pd, code, done, busy, osc_ptat_o, osc_ref_o}) === 1'bx;
    endfunction

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) fail(what);
    endtask

    // outputs on every clock once reset has been applied
    logic        done_before = 1'b0;
    logic [12:0] code_before = 13'd0;

    always @(posedge clk) begin
        if (reset_seen) begin
            if (outputs_unknown())
                fail("unknown output");
            if (done && busy)
                fail("done and busy both high");
            if (done && done_before && code !== code_before)
                fail($sformatf("code moved from %0d to %0d while done was high", code_before, code));
            if (pd !== !busy)
                fail($sformatf("pd %b with busy %b", pd, busy));
        end
        done_before <= done;
        code_before <= code;
    end

    // power-down against run
    int wake_clocks = 0;

    always @(posedge clk) wake_clocks++;
    always @(negedge pd) wake_clocks = 0;

    always @(posedge run) begin
        if (reset_seen && wake_clocks != WAKE)
            fail($sformatf("run rose %0d clocks after pd fell, %0d expected", wake_clocks, WAKE));
    end

    always @(pd or run) begin
        #0.01;
        if (reset_seen && pd === 1'b1 && run === 1'b1) fail("pd high while run is high");
    end

    // test outputs follow the oscillators in test mode only
    always @(osc_ptat or osc_ref or osc_ptat_o or osc_ref_o) begin
        #0.01;
        if (reset_seen) begin
            if (!test_mode && (osc_ptat_o || osc_ref_o))
                fail("oscillator output high outside test mode");
            if (test_mode && (osc_ptat_o !== osc_ptat || osc_ref_o !== osc_ref))
                fail("oscillator output does not follow its oscillator in test mode");
        end
    end

    // -------------------------------------------------------------------------
    // Host actions
    // -------------------------------------------------------------------------

    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check(!outputs_unknown(), "unknown output in reset");
        check(!run && pd && !busy && !done && code == 13'd0, "outputs not cleared by reset");
        reset_seen = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check(!run && pd && !busy && !done, "not idle after reset");
    endtask

    // start high for the next rising clock edge
    task automatic pulse_start();
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
    endtask

    task automatic wait_done(output bit finished);
        int cycles;
        int limit;
        limit = int'((test_mode ? TEST_COUNT + 20 : FULL_COUNT + 20) * ptat_period / CLK_PERIOD) + WAKE + 200;
        cycles = 0;
        while (!done && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        finished = done;
        if (!finished) fail("no done before the time-out");
    endtask

    task automatic check_code(input string label);
        real expected;
        real error;
        expected = (test_mode ? TEST_COUNT : FULL_COUNT) * ptat_period / ref_period;
        if (expected > FULL_SCALE) begin
            check(code == FULL_SCALE, $sformatf("%s: code %0d, saturation at %0d expected", label, code, FULL_SCALE));
            $display("%-28s code %4d  expected %7.2f (saturated)", label, code, expected);
        end else begin
            error = code - expected;
            check(error >= -1.0 && error <= 1.0,
                  $sformatf("%s: code %0d against %0.3f", label, code, expected));
            $display("%-28s code %4d  expected %7.2f  error %+5.2f", label, code, expected, error);
        end
    endtask

    // one conversion from idle, started on the next clock
    task automatic convert(input real ptat, input real reference, input string label);
        bit finished;
        ptat_period = ptat;
        ref_period  = reference;
        @(negedge clk);
        pulse_start();
        check(busy && !done && !pd && !run, $sformatf("%s: start not accepted", label));
        wait_done(finished);
        if (finished) begin
            check(!busy && !run && pd, $sformatf("%s: busy, run or pd wrong with done", label));
            check_code(label);
        end
    endtask

    // A wait on a signal that never moves ends here, not in a hang.
    initial begin
        #40_000_000;
        fail("testbench time-out");
        $display("failures = %0d", failures);
        $display("FAIL");
        $fatal(1, "testbench time-out");
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        bit         finished;
        logic [12:0] old_code;

        $display("pantherm_ctrl testbench");
        rst_n = 1'b0;
        apply_reset();

        // test-mode ratios
        test_mode = 1'b1;
        convert( 880.0, 1240.0, "test 0.710");
        convert(1000.0, 1100.0, "test 0.909");
        convert(1300.0, 1000.0, "test 1.300");
        convert( 733.0, 1171.0, "test 0.626");
        convert( 640.0, 1390.0, "test 0.460");

        // start on the first clock after done
        convert( 900.0, 1250.0, "back-to-back first");
        old_code = code;
        ptat_period = 1150.0;
        ref_period  = 1020.0;
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
        check(!done && busy && !pd && !run, "start on the first clock after done not accepted");
        wait_done(finished);
        if (finished) begin
            check(code != old_code, "old code read as new after a start on the first clock after done");
            check_code("back-to-back second");
        end

        // start while busy is ignored
        ptat_period = 950.0;
        ref_period  = 1330.0;
        @(negedge clk);
        pulse_start();
        repeat (200) @(negedge clk);
        pulse_start();
        check(busy, "start while busy disturbed the conversion");
        wait_done(finished);
        if (finished) check_code("start while busy");
        repeat (60) @(negedge clk);
        check(!busy && done && !run, "a start while busy was kept and run later");

        // start in the clock after run falls, while the handshake completes
        ptat_period = 820.0;
        ref_period  = 1290.0;
        @(negedge clk);
        pulse_start();
        @(negedge run);
        @(negedge clk);
        pulse_start();
        check(busy && !run, "start while the handshake completes restarted the conversion");
        wait_done(finished);
        if (finished) check_code("start in the handshake");
        repeat (60) @(negedge clk);
        check(!busy && done && !run, "a start in the handshake was kept and run later");

        // reset in mid-conversion
        ptat_period = 1010.0;
        ref_period  = 1210.0;
        @(negedge clk);
        pulse_start();
        repeat (700) @(negedge clk);
        check(busy && run, "conversion not running before the reset");
        rst_n = 1'b0;
        #1;
        check(!run && pd && !busy && !done && code == 13'd0, "reset in mid-conversion did not return to idle");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check(!run && pd && !busy && !done, "not idle after a reset in mid-conversion");
        convert(1010.0, 1210.0, "after reset");

        // reset in the wake-up wait, off the clock edge
        @(negedge clk);
        pulse_start();
        repeat (300) @(negedge clk);
        check(busy && !pd && !run, "not waiting before the reset");
        #7;
        rst_n = 1'b0;
        #1;
        check(!run && pd && !busy && !done && code == 13'd0, "reset in the wake-up wait did not return to idle");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (WAKE + 20) @(negedge clk);
        check(!run && pd && !busy && !done, "the wait went on after a reset in the wake-up wait");
        convert(1010.0, 1210.0, "after reset in the wait");

        // full count, test outputs held low
        test_mode = 1'b0;
        convert( 880.0, 1240.0, "full 0.710");
        convert( 240.0,  200.0, "full 1.200 saturated");
        convert( 500.0,  509.0, "full 0.982");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures == 0) begin
            $display("PASS");
            $finish;
        end else begin
            $display("FAIL");
            $fatal(1, "%0d failed checks", failures);
        end
    end

endmodule
