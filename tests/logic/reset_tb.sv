// ------------------------------------------------------------------------------
// reset_tb.sv     known outputs after reset from unknown inputs
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module reset_tb;

    localparam int PERIOD  = 10000;     // ps, 100 MHz CLK
    localparam int WINDOW  = 2700;      // CLK periods watched after release
    localparam int SAMPLES = 2 * WINDOW;

    logic       CLK, RST, TEST_EN, SCLK, START, STOP;
    logic [4:0] CODE;
    logic       VALID, SOUT;

    logic watching = 1'b0;
    int   samples, unknown;

    // ==========================================================================
    // Converter and test logic
    // ==========================================================================

    gadvin_model model (
        .START (START),
        .STOP  (STOP),
        .RST   (RST),
        .CLK   (CLK),
        .CODE  (CODE),
        .VALID (VALID)
    );

    gadvin_test dut (
        .CLK     (CLK),
        .RST     (RST),
        .TEST_EN (TEST_EN),
        .SCLK    (SCLK),
        .CODE    (CODE),
        .VALID   (VALID),
        .SOUT    (SOUT)
    );

    // CLK itself starts unknown
    initial begin
        CLK = 1'bx;
        #12000 CLK = 1'b0;
        forever #(PERIOD / 2) CLK = ~CLK;
    end

    // ==========================================================================
    // Output watch
    // ==========================================================================

    // Both edges are sampled, so CODE and VALID are seen in both halves of
    // the period.
    always @(CLK)
        if (watching && samples < SAMPLES) begin
            samples++;
            if ($isunknown(SOUT)) begin
                unknown++;
                if (unknown <= 20) $display("unknown SOUT %b at %0t ps", SOUT, $time);
            end
            if ($isunknown(CODE)) begin
                unknown++;
                if (unknown <= 20) $display("unknown CODE %b at %0t ps", CODE, $time);
            end
            if ($isunknown(VALID)) begin
                unknown++;
                if (unknown <= 20) $display("unknown VALID %b at %0t ps", VALID, $time);
            end
        end

    task automatic report;
        $display("%0d of %0d samples taken", samples, SAMPLES);
        $display("unknown_outputs = %0d", unknown + 3 * (SAMPLES - samples));
    endtask

    // ==========================================================================
    // Stimulus
    // ==========================================================================

    task automatic conversion(input int interval);
        int start_at;
        start_at = $urandom_range(500, 50);
        fork
            begin #(start_at)            START = 1'b1; #600 START = 1'b0; end
            begin #(start_at + interval) STOP  = 1'b1; #600 STOP  = 1'b0; end
        join
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    // Every input is unknown until RST has been high for three periods.
    initial begin
        RST     = 1'bx;
        TEST_EN = 1'bx;
        SCLK    = 1'bx;
        START   = 1'bx;
        STOP    = 1'bx;
        #20000 RST = 1'b1;
        #30000;
        TEST_EN = 1'b0;
        SCLK    = 1'b0;
        START   = 1'b0;
        STOP    = 1'b0;
        repeat (2) @(posedge CLK);
        #1000 RST = 1'b0;
        watching = 1'b1;

        // conversions with TEST_EN high
        #2000 TEST_EN = 1'b1;
        repeat (300) begin
            @(posedge CLK);
            conversion(int'($urandom_range(1090, 0)) - 40);
        end
        @(posedge CLK);
        #2000 TEST_EN = 1'b0;
        repeat (4) @(posedge CLK);

        // full shift-out at CLK/4
        repeat (512) begin
            #3000 SCLK = 1'b1;
            repeat (2) @(posedge CLK);
            #3000 SCLK = 1'b0;
            repeat (2) @(posedge CLK);
        end

        wait (samples == SAMPLES);
        report();
        $finish;
    end

    initial begin
        #(100 * PERIOD + 4 * WINDOW * PERIOD);
        $display("time-out at %0t ps", $time);
        report();
        $finish;
    end

endmodule
