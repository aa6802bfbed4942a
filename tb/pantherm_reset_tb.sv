// =============================================================================
// pantherm_reset_tb.sv    unknown outputs of pantherm_ctrl after reset
// =============================================================================

`timescale 1ns / 1ps

module pantherm_reset_tb;

    localparam real CLK_PERIOD = 50.0;

    logic        clk       = 1'bx;
    logic        rst_n     = 1'bx;
    logic        start     = 1'bx;
    logic        test_mode = 1'bx;
    logic        osc_ptat  = 1'bx;
    logic        osc_ref   = 1'bx;
    logic        run;
    logic        pd;
    logic [12:0] code;
    logic        done;
    logic        busy;
    logic        osc_ptat_o;
    logic        osc_ref_o;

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

    // -------------------------------------------------------------------------
    // Output scan
    // -------------------------------------------------------------------------

    // Icarus reports every concatenation as unknown to $isunknown, so each
    // port is reduced on its own.
    bit [6:0] unknown = '0;

    task automatic scan(input string when, input bit judged);
        bit [6:0] now;
        now = {(^run) === 1'bx, (^pd) === 1'bx, (^code) === 1'bx, (^done) === 1'bx,
               (^busy) === 1'bx, (^osc_ptat_o) === 1'bx, (^osc_ref_o) === 1'bx};
        $display("%-22s run %b  pd %b  code %b  done %b  busy %b  osc_ptat_o %b  osc_ref_o %b",
                 when, run, pd, code, done, busy, osc_ptat_o, osc_ref_o);
        if (judged) unknown |= now;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Every input starts unknown. The host then drives its pins, the clock
    // starts, and reset is applied while it runs. The oscillators stay
    // stopped low, as the analog macro holds them while run is low.
    initial begin
        #200;
        scan("before reset", 1'b0);

        clk = 1'b0;
        fork
            forever #(CLK_PERIOD / 2.0) clk = ~clk;
        join_none
        repeat (3) @(negedge clk);

        start     = 1'b0;
        test_mode = 1'b0;
        osc_ptat  = 1'b0;
        osc_ref   = 1'b0;
        rst_n     = 1'b0;
        repeat (4) @(negedge clk);
        scan("in reset", 1'b1);

        rst_n = 1'b1;
        repeat (8) @(negedge clk);
        scan("after reset", 1'b1);

        test_mode = 1'b1;
        #1;
        scan("after reset, test mode", 1'b1);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
