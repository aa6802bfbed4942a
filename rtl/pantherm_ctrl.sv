// =============================================================================
// pantherm_ctrl.sv    conversion control of the pantherm sensor
// =============================================================================

`timescale 1ns / 1ps

module pantherm_ctrl (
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
    output logic        osc_ref_o
);

    localparam logic [12:0] LAST_FULL  = 13'd8191;
    localparam logic [12:0] LAST_TEST  = 13'd63;
    localparam logic [12:0] FULL_SCALE = 13'd8191;

    // The bandgap restarts from power-down within 20 us, so run waits 512 clk
    // periods (25.6 us at 20 MHz) after pd falls.
    localparam int          WAKE       = 512;
    localparam logic  [8:0] WAKE_LAST  = 9'(WAKE - 1);

    typedef enum logic [1:0] {
        IDLE,
        WAKE_UP,
        CONVERT,
        RELEASE
    } state_t;

    // clk domain
    logic        busy_enable;
    logic        busy_clk;
    logic        sequence_enable;
    logic        sequence_clk;
    state_t      state;
    logic  [8:0] wake_count;
    logic  [1:0] clk_reset_sync;
    logic        clk_rst_n;
    logic  [1:0] finished_sync;
    logic        finished_clk;

    // oscillator resets
    logic        osc_arst_n;
    logic  [1:0] ptat_reset_sync;
    logic  [1:0] ref_reset_sync;
    logic        ptat_rst_n;
    logic        ref_rst_n;

    // osc_ptat domain
    logic  [1:0] settle_count;
    logic        settled;
    logic        gate;
    logic [12:0] reference_count;
    logic [12:0] reference_last;

    // osc_ref domain
    logic  [1:0] gate_sync;
    logic        gate_ref;
    logic        gate_seen;
    logic        finished_ref;
    logic [12:0] measure_count;

    // -------------------------------------------------------------------------
    // Clock domain: clk
    // -------------------------------------------------------------------------

    // Each gate is open only on the edges where its flops can change, so the
    // flops act exactly as on the free clock. The busy gate clocks the
    // synchronisers through the reset release and a conversion, and the
    // sequence gate within it opens for the wake-up wait and the edges that
    // step the sequence. A start in idle opens both for the edge that takes
    // it, because start is set up to that edge like any other input.
    assign busy_enable     = !clk_rst_n || start || state != IDLE;
    assign sequence_enable = (state == IDLE && start) || state == WAKE_UP
                          || (state == CONVERT && finished_clk) || (state == RELEASE && !finished_clk);

    sg13g2_lgcp_1 busy_gate (
        .GCLK (busy_clk),
        .CLK  (clk),
        .GATE (busy_enable)
    );

    sg13g2_lgcp_1 sequence_gate (
        .GCLK (sequence_clk),
        .CLK  (busy_clk),
        .GATE (sequence_enable)
    );

    // reset release
    always_ff @(posedge busy_clk or negedge rst_n) begin
        if (!rst_n) clk_reset_sync <= 2'b00;
        else        clk_reset_sync <= {clk_reset_sync[0], 1'b1};
    end

    assign clk_rst_n = clk_reset_sync[1];

    // finished flag from the VREF domain
    always_ff @(posedge busy_clk or negedge clk_rst_n) begin
        if (!clk_rst_n) finished_sync <= 2'b00;
        else            finished_sync <= {finished_sync[0], finished_ref};
    end

    assign finished_clk = finished_sync[1];

    // Conversion sequence. The analog is powered down in idle and after reset;
    // pd falls with a start and rises again with done. The flag is awaited low
    // again after run falls, so the oscillator domains are back in reset
    // before a new start is taken.
    always_ff @(posedge sequence_clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            state      <= IDLE;
            wake_count <= 9'd0;
            run        <= 1'b0;
            pd         <= 1'b1;
            busy       <= 1'b0;
            done       <= 1'b0;
            code       <= 13'd0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state      <= WAKE_UP;
                        wake_count <= 9'd0;
                        pd         <= 1'b0;
                        busy       <= 1'b1;
                        done       <= 1'b0;
                    end
                end

                WAKE_UP: begin
                    wake_count <= wake_count + 9'd1;
                    if (wake_count == WAKE_LAST) begin
                        state <= CONVERT;
                        run   <= 1'b1;
                    end
                end

                CONVERT: begin
                    if (finished_clk) begin
                        state <= RELEASE;
                        run   <= 1'b0;
                        code  <= measure_count;
                    end
                end

                RELEASE: begin
                    if (!finished_clk) begin
                        state <= IDLE;
                        pd    <= 1'b1;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: begin
                    state <= IDLE;
                    run   <= 1'b0;
                    pd    <= 1'b1;
                    busy  <= 1'b0;
                end
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Oscillator domain resets
    // -------------------------------------------------------------------------

    // Both domains are cleared at once whenever run is low, so a runt edge
    // from a stopping oscillator only reaches flops that are held in reset.
    assign osc_arst_n = rst_n & run;

    always_ff @(posedge osc_ptat or negedge osc_arst_n) begin
        if (!osc_arst_n) ptat_reset_sync <= 2'b00;
        else             ptat_reset_sync <= {ptat_reset_sync[0], 1'b1};
    end

    always_ff @(posedge osc_ref or negedge osc_arst_n) begin
        if (!osc_arst_n) ref_reset_sync <= 2'b00;
        else             ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    assign ptat_rst_n = ptat_reset_sync[1];
    assign ref_rst_n  = ref_reset_sync[1];

    // -------------------------------------------------------------------------
    // Clock domain: osc_ptat
    // -------------------------------------------------------------------------

    // test_mode is static during a conversion
    assign reference_last = test_mode ? LAST_TEST : LAST_FULL;

    always_ff @(posedge osc_ptat or negedge ptat_rst_n) begin
        if (!ptat_rst_n) begin
            settle_count    <= 2'd0;
            settled         <= 1'b0;
            gate            <= 1'b0;
            reference_count <= 13'd0;
        end else if (!settled) begin
            settle_count <= settle_count + 2'd1;
            if (settle_count == 2'd3) begin
                settled <= 1'b1;
                gate    <= 1'b1;
            end
        end else if (gate) begin
            reference_count <= reference_count + 13'd1;
            if (reference_count == reference_last) gate <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Clock domain: osc_ref
    // -------------------------------------------------------------------------

    always_ff @(posedge osc_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) gate_sync <= 2'b00;
        else            gate_sync <= {gate_sync[0], gate};
    end

    assign gate_ref = gate_sync[1];

    // Both edges of the gate pass the same synchroniser, so its latency
    // cancels and the count is within one of the period ratio.
    always_ff @(posedge osc_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            measure_count <= 13'd0;
            gate_seen     <= 1'b0;
            finished_ref  <= 1'b0;
        end else if (gate_ref) begin
            gate_seen <= 1'b1;
            if (measure_count != FULL_SCALE) measure_count <= measure_count + 13'd1;
        end else if (gate_seen) begin
            finished_ref <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Test outputs
    // -------------------------------------------------------------------------

    assign osc_ptat_o = test_mode & osc_ptat;
    assign osc_ref_o  = test_mode & osc_ref;

endmodule
