// ------------------------------------------------------------------------------
// histogram_tb.sv     code-density run through the test-mode logic
// ------------------------------------------------------------------------------

`timescale 1fs/1fs

// +conversions intervals spread evenly from +from_fs to +to_fs are binned with
// TEST_EN high, then the 512-bit chain is shifted out on SCLK at CLK/4. Each
// bin is printed as "bin N COUNT", after the number of conversions that the
// model marked VALID.

module histogram_tb;

    logic       START, STOP, RST, CLK, TEST_EN, SCLK, SOUT;
    logic [4:0] CODE;
    logic       VALID;

    longint       from_fs, to_fs, interval, valid_count;
    int           conversions;
    logic [15:0]  count;

    gadvin_model converter (.*);

    gadvin_test test (
        .CLK     (CLK),
        .RST     (RST),
        .TEST_EN (TEST_EN),
        .SCLK    (SCLK),
        .CODE    (CODE),
        .VALID   (VALID),
        .SOUT    (SOUT)
    );

    `include "launch.svh"

    // VALID as the logic samples it
    always @(posedge CLK)
        if (TEST_EN && VALID)
            valid_count++;

    initial begin
        if (!$value$plusargs("from_fs=%d", from_fs) || !$value$plusargs("to_fs=%d", to_fs)
                || !$value$plusargs("conversions=%d", conversions) || conversions < 2)
            $fatal(1, "histogram_tb: give +from_fs, +to_fs and +conversions of 2 or more");
        {START, STOP, TEST_EN, SCLK} = '0;
        valid_count = 0;
        RST = 1'b1;
        repeat (3) @(posedge CLK);
        RST = 1'b0;

        // binning
        TEST_EN = 1'b1;
        repeat (4) @(posedge CLK);
        for (int i = 0; i < conversions; i++) begin
            interval = from_fs + (to_fs - from_fs) * i / (conversions - 1);
            convert(interval);
            @(posedge CLK);
        end
        @(posedge CLK);
        TEST_EN = 1'b0;
        repeat (4) @(posedge CLK);

        // shift-out, bin 0 first and MSB first; each bit is read before the
        // SCLK edge that moves the next one to SOUT
        $display("valid %0d", valid_count);
        for (int bin = 0; bin < 32; bin++) begin
            for (int bit_index = 15; bit_index >= 0; bit_index--) begin
                count[bit_index] = SOUT;
                SCLK = 1'b1;
                repeat (2) @(posedge CLK);
                SCLK = 1'b0;
                repeat (2) @(posedge CLK);
            end
            $display("bin %0d %0d", bin, count);
        end
        $finish;
    end

endmodule
