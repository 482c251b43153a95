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
    always_ff @(posedge CLK or posedge RST)
        if (RST) begin
            for (int i = 0; i < BINS; i++)
                counts[i] <= '0;
        end else if (counting) begin
            if (VALID)
                counts[CODE] <= incremented;
        end else if (shift) begin
            for (int i = 0; i < BINS - 1; i++)
                counts[i] <= {counts[i][WIDTH-2:0], counts[i+1][WIDTH-1]};
            counts[BINS-1] <= {counts[BINS-1][WIDTH-2:0], 1'b0};
        end

    assign SOUT = counts[0][WIDTH-1];

endmodule
