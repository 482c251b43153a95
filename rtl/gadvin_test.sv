// ------------------------------------------------------------------------------
// gadvin_test.sv     code-density bins and serial shift-out
// ------------------------------------------------------------------------------

// CODE and VALID change on the falling CLK edge, so the rising edge samples
// them half a period after they settle.

module gadvin_test (
    input  logic       CLK,
    input  logic       RST,
    input  logic       TEST_EN,
    input  logic       SCLK,
    input  logic [4:0] CODE,
    input  logic       VALID,
    output logic       SOUT
);

    localparam int BINS  = 32;      // one bin a code
    localparam int WIDTH = 16;      // stops at 65,535

    logic [1:0]       test_sync;
    logic [2:0]       sclk_sync;
    logic             counting, shift;
    logic [BINS-1:0]  bin_enables, bin_clocks;
    logic [WIDTH-1:0] counts [0:BINS-1];
    logic [WIDTH-1:0] selected, incremented;
    logic             full;

    // ==========================================================================
    // Synchronisers
    // ==========================================================================

    // two flops each; the third SCLK flop is the edge detector's
    always_ff @(posedge CLK or posedge RST)
        if (RST) begin
            test_sync <= '0;
            sclk_sync <= '0;
        end else begin
            test_sync <= {test_sync[0], TEST_EN};
            sclk_sync <= {sclk_sync[1:0], SCLK};
        end

    assign counting = test_sync[1];
    assign shift    = !counting && sclk_sync[1] && !sclk_sync[2];

    // ==========================================================================
    // Bin clock gates
    // ==========================================================================

    // A bin's clock runs only in a period where that bin counts or the chain
    // shifts, so the bins take no enable muxes and stay still while the mode
    // is off.
    for (genvar bin = 0; bin < BINS; bin++) begin : gates
        assign bin_enables[bin] = (counting && VALID && CODE == bin) || shift;

        gadvin_clock_gate gate (
            .CLK       (CLK),
            .ENABLE    (bin_enables[bin]),
            .GATED_CLK (bin_clocks[bin])
        );
    end

    // ==========================================================================
    // Shared saturating incrementer
    // ==========================================================================

    assign selected    = counts[CODE];
    assign full        = &selected;
    assign incremented = full ? selected : selected + 1'b1;

    // ==========================================================================
    // Bins and shift chain
    // ==========================================================================

    // Bin 0's MSB is SOUT. A shift moves each bin's MSB into the LSB of the
    // bin before it; bin 31 takes a zero.
    for (genvar bin = 0; bin < BINS; bin++) begin : counters
        logic shift_in;

        if (bin == BINS - 1) begin : last
            assign shift_in = 1'b0;
        end else begin : next
            assign shift_in = counts[bin + 1][WIDTH-1];
        end

        always_ff @(posedge bin_clocks[bin] or posedge RST)
            if (RST)
                counts[bin] <= '0;
            else if (counting)
                counts[bin] <= incremented;
            else
                counts[bin] <= {counts[bin][WIDTH-2:0], shift_in};
    end

    assign SOUT = counts[0][WIDTH-1];

endmodule

// ==============================================================================
// Clock gate
// ==============================================================================

// Synthesis takes the kit's integrated gate, which the flow times and builds
// its clock tree through as a clock gate. Simulation takes the same function:
// a latch open while CLK is low, then an AND.
module gadvin_clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GATED_CLK
);

`ifdef SYNTHESIS

    sg13g2_lgcp_1 gate (
        .CLK  (CLK),
        .GATE (ENABLE),
        .GCLK (GATED_CLK)
    );

`else

    logic enable_latched;

    always_latch
        if (!CLK)
            enable_latched <= ENABLE;

    assign GATED_CLK = CLK && enable_latched;

`endif

endmodule
