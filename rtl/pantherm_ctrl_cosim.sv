// =============================================================================
// pantherm_ctrl_cosim.sv    pantherm_ctrl with its gate brought out
// =============================================================================

`timescale 1ns / 1ps

// The whole-circuit bench times the oscillator periods over the gate window,
// so the gate of the PTAT domain is brought out beside the macro pins.
module pantherm_ctrl_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        test_mode,
    input  logic        osc_ptat,
    input  logic        osc_ref,
    output logic        run,
    output logic        pd,
    output logic [12:0] code,
    output logic        done,
    output logic        busy,
    output logic        osc_ptat_o,
    output logic        osc_ref_o,
    output logic        gate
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

    assign gate = ctrl.gate;

endmodule
