// =============================================================================
// pantherm_model_top.sv    one full conversion of the model
// =============================================================================

`timescale 1ns / 1fs

module pantherm_model_top;

    localparam real CLK_PERIOD = 50.0;
    // the wake-up wait and 8196 periods of the slowest PTAT clock allowed
    // (1.5 us), with margin
    localparam real TIME_LIMIT = 15.0e6;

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

    pantherm_model model (
        .run      (run),
        .pd       (pd),
        .osc_ptat (osc_ptat),
        .osc_ref  (osc_ref)
    );

    pantherm_ctrl ctrl (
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
    // One conversion
    // -------------------------------------------------------------------------

    // rst_n goes from x to 0 after time 0, because the oscillator-domain
    // resets are edge-triggered and a reset low from time 0 leaves them unknown.
    initial begin
        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        rst_n <= 1'b1;
        repeat (4) @(posedge clk);

        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;

        // The conversion starts once the wake-up wait has ended.
        wait (done === 1'b1);
        @(posedge clk);
        if ($isunknown(code)) $fatal(1, "code is unknown at done");
        if (model.early_runs != 0) $fatal(1, "run rose before the wake-up had ended");
        $display("half_ptat = %.6e", model.half_ptat);
        $display("half_ref = %.6e", model.half_ref);
        $display("code = %0d", code);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "no result within %.0f ns", TIME_LIMIT);
    end

endmodule
