// =============================================================================
// pantherm_model.sv    real-number model of the pantherm analog macro
// =============================================================================

`timescale 1ns / 1fs

module pantherm_model (
    input  logic run,
    input  logic pd,
    output logic osc_ptat,
    output logic osc_ref
);

    // -------------------------------------------------------------------------
    // Block figures
    // -------------------------------------------------------------------------

    // Every figure X is given at ref_temp_c and follows
    // X(T) = X * (1 + tc1 * (T - ref_temp_c) + tc2 * (T - ref_temp_c)**2).
    // The defaults are the block figures of the typical part at 27 C, 3.3 V
    // and 1.2 V, from the block runs of the model bench (signoff sim
    // signoff/pantherm.toml model --corner tt --at temp=27), with bandgap and
    // trim schematic and ramp_pair extracted. A logic bench therefore runs
    // without arguments, and one conversion gives code 5765.
    real temp_c      = 27.0;
    real ref_temp_c  = 27.0;
    int  trim_code   = 16;
    int  centre_code = 16;

    real vptat       = 0.730075;     // V, string tap at centre_code
    real vptat_tc1   = 0.0;
    real vptat_tc2   = 0.0;
    real trim_step   = 0.0012841;    // VPTAT/VREF ratio of adjacent codes, less one

    real vref        = 1.05193;      // V
    real vref_tc1    = 0.0;
    real vref_tc2    = 0.0;

    real a_ptat      = 6.27490e-7;   // s/V
    real a_ptat_tc1  = 0.0;
    real a_ptat_tc2  = 0.0;
    real b_ptat      = 25.860e-9;    // s
    real b_ptat_tc1  = 0.0;
    real b_ptat_tc2  = 0.0;

    real a_ref       = 6.29261e-7;   // s/V
    real a_ref_tc1   = 0.0;
    real a_ref_tc2   = 0.0;
    real b_ref       = 25.733e-9;    // s
    real b_ref_tc1   = 0.0;
    real b_ref_tc2   = 0.0;

    // results, in volts and seconds
    real vptat_at;
    real vref_at;
    real half_ptat;
    real half_ref;

    // -------------------------------------------------------------------------
    // Laws
    // -------------------------------------------------------------------------

    function automatic real at_temp(input real value, input real tc1, input real tc2);
        real offset;
        offset  = temp_c - ref_temp_c;
        at_temp = value * (1.0 + tc1 * offset + tc2 * offset * offset);
    endfunction

    // The taps are spaced geometrically, so every code scales VPTAT/VREF by
    // 1 + step. The code's share of VREF (its ganged tap) is carried by VPTAT
    // here, so VREF keeps its code-16 value.
    function automatic real vptat_law(input int code);
        vptat_law = at_temp(vptat, vptat_tc1, vptat_tc2) * (1.0 + trim_step) ** (code - centre_code);
    endfunction

    function automatic real vref_law();
        vref_law = at_temp(vref, vref_tc1, vref_tc2);
    endfunction

    // t = a * V + b, with b holding the comparator delay
    function automatic real half_period(input real a, input real b, input real v);
        half_period = a * v + b;
    endfunction

    // -------------------------------------------------------------------------
    // Figures from plusargs
    // -------------------------------------------------------------------------

    task automatic read_figure(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) value = given;
    endtask

    initial begin
        read_figure("temp_c",      temp_c);
        read_figure("ref_temp_c",  ref_temp_c);
        void'($value$plusargs("trim_code=%d", trim_code));
        void'($value$plusargs("centre_code=%d", centre_code));
        read_figure("vptat",       vptat);
        read_figure("vptat_tc1",   vptat_tc1);
        read_figure("vptat_tc2",   vptat_tc2);
        read_figure("trim_step",   trim_step);
        read_figure("vref",        vref);
        read_figure("vref_tc1",    vref_tc1);
        read_figure("vref_tc2",    vref_tc2);
        read_figure("a_ptat",      a_ptat);
        read_figure("a_ptat_tc1",  a_ptat_tc1);
        read_figure("a_ptat_tc2",  a_ptat_tc2);
        read_figure("b_ptat",      b_ptat);
        read_figure("b_ptat_tc1",  b_ptat_tc1);
        read_figure("b_ptat_tc2",  b_ptat_tc2);
        read_figure("a_ref",       a_ref);
        read_figure("a_ref_tc1",   a_ref_tc1);
        read_figure("a_ref_tc2",   a_ref_tc2);
        read_figure("b_ref",       b_ref);
        read_figure("b_ref_tc1",   b_ref_tc1);
        read_figure("b_ref_tc2",   b_ref_tc2);

        if (trim_code < 0 || trim_code > 31)
            $fatal(1, "trim code %0d is not one of 0 to 31", trim_code);

        // converter inputs
        vptat_at  = vptat_law(trim_code);
        vref_at   = vref_law();

        // half periods
        half_ptat = half_period(at_temp(a_ptat, a_ptat_tc1, a_ptat_tc2),
                                at_temp(b_ptat, b_ptat_tc1, b_ptat_tc2), vptat_at);
        half_ref  = half_period(at_temp(a_ref, a_ref_tc1, a_ref_tc2),
                                at_temp(b_ref, b_ref_tc1, b_ref_tc2), vref_at);

        if (!(half_ptat > 0.0) || !(half_ref > 0.0))
            $fatal(1, "half periods %g s and %g s are not positive", half_ptat, half_ref);
    end

    // -------------------------------------------------------------------------
    // Power-down
    // -------------------------------------------------------------------------

    // The bandgap needs 20 us from pd falling to settle, so every run that
    // rises sooner, or while pd is still high, is counted and reported.
    localparam real WAKE_TIME = 20.0e3;  // ns

    realtime pd_fell    = 0.0;
    bit      pd_low     = 1'b0;
    int      early_runs = 0;

    always @(pd) begin
        if (pd === 1'b0 && !pd_low) pd_fell = $realtime;
        pd_low = (pd === 1'b0);
    end

    always @(posedge run) begin
        if (run === 1'b1 && (!pd_low || $realtime - pd_fell < WAKE_TIME)) begin
            early_runs++;
            if (pd_low)
                $display("model ERROR at %0.1f ns: run rose %0.3f us after pd fell, %0.1f us needed",
                         $realtime, ($realtime - pd_fell) / 1e3, WAKE_TIME / 1e3);
            else
                $display("model ERROR at %0.1f ns: run rose while pd was high", $realtime);
        end
    end

    // -------------------------------------------------------------------------
    // Oscillators
    // -------------------------------------------------------------------------

    // Both ramps start from ground when run rises with pd low, and both clocks
    // stop low as soon as run falls or pd rises.
    logic active;

    assign active = (run === 1'b1) && (pd === 1'b0);

    initial osc_ptat = 1'b0;
    initial osc_ref  = 1'b0;

    always @(posedge active) begin : ptat_ramp
        forever #(half_ptat * 1e9) osc_ptat = ~osc_ptat;
    end

    always @(posedge active) begin : ref_ramp
        forever #(half_ref * 1e9) osc_ref = ~osc_ref;
    end

    always @(negedge active) begin
        disable ptat_ramp;
        disable ref_ramp;
        osc_ptat = 1'b0;
        osc_ref  = 1'b0;
    end

endmodule
