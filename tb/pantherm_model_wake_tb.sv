// =============================================================================
// pantherm_model_wake_tb.sv    wake-up flag of the real-number model
// =============================================================================

`timescale 1ns / 1fs

module pantherm_model_wake_tb;

    logic run = 1'b0;
    logic pd  = 1'b1;
    logic osc_ptat;
    logic osc_ref;

    pantherm_model model (
        .run      (run),
        .pd       (pd),
        .osc_ptat (osc_ptat),
        .osc_ref  (osc_ref)
    );

    int ptat_edges = 0;
    int ref_edges  = 0;

    always @(posedge osc_ptat) ptat_edges++;
    always @(posedge osc_ref)  ref_edges++;

    // run rises delay ns after pd falls, then both stop after 10 us
    task automatic wake_and_run(input real delay, input string label);
        int earlier;
        earlier = model.early_runs;
        pd = 1'b0;
        #(delay);
        run = 1'b1;
        ptat_edges = 0;
        ref_edges  = 0;
        #10_000;
        $display("%s_flags = %0d", label, model.early_runs - earlier);
        $display("%s_edges = %0d", label, ptat_edges + ref_edges);
        run = 1'b0;
        #1_000;
        pd = 1'b1;
        #1_000;
    endtask

    initial begin
        int earlier;
        #1_000;
        wake_and_run(19_000.0, "early");
        wake_and_run(21_000.0, "late");

        // run with pd held high
        earlier = model.early_runs;
        ptat_edges = 0;
        ref_edges  = 0;
        run = 1'b1;
        #10_000;
        $display("pd_high_flags = %0d", model.early_runs - earlier);
        $display("pd_high_edges = %0d", ptat_edges + ref_edges);
        run = 1'b0;

        // pd rising in a run stops both clocks low
        #1_000;
        pd = 1'b0;
        #25_000;
        run = 1'b1;
        #5_000;
        pd = 1'b1;
        ptat_edges = 0;
        ref_edges  = 0;
        #5_000;
        $display("pd_rise_edges = %0d", ptat_edges + ref_edges);
        $display("pd_rise_low = %0d", osc_ptat === 1'b0 && osc_ref === 1'b0);
        $finish;
    end

endmodule
