// ------------------------------------------------------------------------------
// logic_tb.sv     code-density bins against a scoreboard of codes
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module logic_tb;

    localparam int  BINS     = 32;
    localparam int  WIDTH    = 16;
    localparam int  BITS     = BINS * WIDTH;
    localparam int  FULL     = 65535;
    localparam int  PERIOD   = 10000;       // ps, 100 MHz CLK
    localparam int  SHIFTS   = 5;
    localparam int  TALLIES  = 5;
    localparam int  SINGLES  = 7;
    localparam int  EXPECTED = SHIFTS * BITS + TALLIES + SINGLES;
    localparam time LIMIT    = 3_000_000_000;   // ps of simulated time

    logic       CLK = 1'b0;
    logic       RST, TEST_EN, SCLK, START, STOP;
    logic [4:0] CODE;
    logic       VALID, SOUT;

    // scoreboard
    int unsigned conversions [0:BINS-1];
    logic        enable_first, enable_second;
    int unsigned driven, sampled, unknown;
    int unsigned gated_edges;

    int checks, failures, shift_number;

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

    always #(PERIOD / 2) CLK = ~CLK;

    // rising edges of every bin's gated clock
    for (genvar bin = 0; bin < BINS; bin++) begin : gated
        always @(posedge dut.bin_clocks[bin])
            gated_edges++;
    end

    // ==========================================================================
    // Scoreboard
    // ==========================================================================

    // A valid code counts at an edge when TEST_EN was high two edges before,
    // which is the latency of the two enable flops.
    always @(posedge CLK or posedge RST)
        if (RST) begin
            for (int bin = 0; bin < BINS; bin++)
                conversions[bin] = 0;
            enable_first  <= 1'b0;
            enable_second <= 1'b0;
        end else begin
            if ($isunknown(VALID) || (VALID && $isunknown(CODE)))
                unknown++;
            else if (VALID) begin
                sampled++;
                if (enable_second)
                    conversions[CODE]++;
            end
            enable_first  <= TEST_EN;
            enable_second <= enable_first;
        end

    function automatic int unsigned counted;
        counted = 0;
        for (int bin = 0; bin < BINS; bin++)
            counted += conversions[bin];
    endfunction

    function automatic logic [WIDTH-1:0] expected_bin(input int bin);
        return conversions[bin] > FULL ? WIDTH'(FULL) : WIDTH'(conversions[bin]);
    endfunction

    // ==========================================================================
    // Checks
    // ==========================================================================

    task automatic check(input logic passed, input string what);
        checks++;
        if (passed !== 1'b1) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s", what);
        end
    endtask

    task automatic report;
        int missing;
        missing = EXPECTED > checks ? EXPECTED - checks : 0;
        $display("%0d of %0d checks ran", checks, EXPECTED);
        $display("failures = %0d", failures + missing);
    endtask

    // The driven conversions are read one edge later, so a tally waits for
    // the pipeline to empty first.
    task automatic tally(input string phase);
        repeat (3) @(posedge CLK);
        #1;
        check(sampled == driven,
              $sformatf("%s: %0d conversions driven, %0d read VALID", phase, driven, sampled));
        driven  = 0;
        sampled = 0;
    endtask

    // ==========================================================================
    // Stimulus
    // ==========================================================================

    function automatic int random_interval;
        return int'($urandom_range(1090, 0)) - 40;
    endfunction

    // START 0.05 to 0.5 ns after the edge, so a STOP 40 ps ahead of it still
    // falls in the same period.
    task automatic conversion(input int interval);
        int start_at;
        start_at = $urandom_range(500, 50);
        driven++;
        fork
            begin #(start_at)            START = 1'b1; #600 START = 1'b0; end
            begin #(start_at + interval) STOP  = 1'b1; #600 STOP  = 1'b0; end
        join
    endtask

    // The model may spread one interval over neighbouring codes, so the run
    // goes on until its fullest bin is past the target.
    task automatic saturate(input int interval, input int target, input int limit);
        int periods, fullest;
        periods = 0;
        fullest = 0;
        while (conversions[fullest] < target && periods < limit) begin
            @(posedge CLK);
            if ($urandom_range(31, 0) != 0)
                conversion(interval);
            else
                conversion(random_interval());
            for (int bin = 0; bin < BINS; bin++)
                if (conversions[bin] > conversions[fullest])
                    fullest = bin;
            periods++;
        end
    endtask

    // Every eighth period is idle, so bin 0 must not count periods without a conversion.
    task automatic convert_random(input int periods);
        repeat (periods) begin
            @(posedge CLK);
            if ($urandom_range(7, 0) != 0)
                conversion(random_interval());
        end
    endtask

    task automatic enable(input logic level);
        @(posedge CLK);
        #($urandom_range(9000, 1000));
        TEST_EN = level;
    endtask

    // Dwells of one period test the enable latency at both ends. During a long
    // dwell SCLK is pulsed, and the bins must ignore it.
    task automatic toggle_enable(input int periods);
        int dwell, elapsed;
        elapsed = 0;
        while (elapsed < periods) begin
            case ($urandom_range(5, 0))
                0, 1:    dwell = 1;
                2:       dwell = 2;
                3:       dwell = $urandom_range(6, 3);
                default: dwell = $urandom_range(40, 12);
            endcase
            enable(!TEST_EN);
            if (TEST_EN && dwell >= 12) begin
                repeat (4) @(posedge CLK);
                #3000 SCLK = 1'b1;
                repeat (2) @(posedge CLK);
                #3000 SCLK = 1'b0;
                repeat (dwell - 7) @(posedge CLK);
            end else
                repeat (dwell - 1) @(posedge CLK);
            elapsed += dwell;
        end
        enable(1'b0);
    endtask

    // RST is released 1 ns after a rising edge.
    task automatic reset_pulse;
        logic previous;
        previous = SOUT;
        RST      = 1'b1;
        #1;
        check(previous === 1'b1 && SOUT === 1'b0,
              $sformatf("SOUT %b before RST and %b 1 ps after it, 1 and 0 expected", previous, SOUT));
        repeat (3) @(posedge CLK);
        #1000 RST = 1'b0;
    endtask

    // ==========================================================================
    // Shift-out
    // ==========================================================================

    // SOUT holds bit 0 before the first SCLK edge. SCLK runs at CLK/4, and a
    // shift lands three CLK edges after its rising edge, so every bit is read
    // just before the next rising edge. The 512th edge empties the chain.
    // With reset_from set, RST is pulsed at the first bit from there on that
    // reads 1, so an asynchronous clear is seen at once on SOUT.
    task automatic shift_out(input int reset_from);
        logic [WIDTH-1:0] value;
        logic             expected [0:BITS-1];
        int               bin;
        logic             reset_done;

        shift_number++;
        reset_done = 1'b0;
        for (int i = 0; i < BITS; i++) begin
            value       = expected_bin(i / WIDTH);
            expected[i] = value[WIDTH - 1 - i % WIDTH];
        end

        for (int i = 0; i < BITS; i++) begin
            @(posedge CLK);
            #3000;
            bin = i / WIDTH;
            check(SOUT === expected[i],
                  $sformatf("shift %0d bit %0d (bin %0d bit %0d): SOUT %b, expected %b",
                            shift_number, i, bin, WIDTH - 1 - i % WIDTH, SOUT, expected[i]));
            if (reset_from >= 0 && !reset_done && i >= reset_from
                    && (expected[i] === 1'b1 || i == BITS - 1)) begin
                reset_done = 1'b1;
                reset_pulse();
                for (int j = i + 1; j < BITS; j++)
                    expected[j] = 1'b0;
                @(posedge CLK);
                #3000;
            end
            SCLK = 1'b1;
            repeat (2) @(posedge CLK);
            #3000 SCLK = 1'b0;
            @(posedge CLK);
        end
        repeat (4) @(posedge CLK);

        for (int i = 0; i < BINS; i++)
            conversions[i] = 0;
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    initial begin
        int seen, largest;

        RST     = 1'b1;
        TEST_EN = 1'b0;
        SCLK    = 1'b0;
        START   = 1'b0;
        STOP    = 1'b0;
        repeat (4) @(posedge CLK);
        #1000 RST = 1'b0;
        repeat (4) @(posedge CLK);

        // gated clocks still with the mode off, conversions running
        gated_edges = 0;
        convert_random(300);
        repeat (3) @(posedge CLK);
        check(gated_edges == 0,
              $sformatf("%0d gated clock edges with TEST_EN low and SCLK still", gated_edges));

        // random codes and idle periods, one gated edge a counted code
        gated_edges = 0;
        enable(1'b1);
        convert_random(3000);
        enable(1'b0);
        seen = 0;
        for (int bin = 0; bin < BINS; bin++)
            if (conversions[bin] > 0)
                seen++;
        check(seen == BINS, $sformatf("%0d of %0d codes seen with TEST_EN high", seen, BINS));
        tally("random codes");
        check(gated_edges == counted() && counted() > 0,
              $sformatf("%0d gated clock edges for %0d counted codes", gated_edges, counted()));
        gated_edges = 0;
        shift_out(-1);
        check(gated_edges == BINS * BITS,
              $sformatf("%0d gated clock edges in a shift-out, %0d expected", gated_edges,
                        BINS * BITS));

        // TEST_EN toggled, conversions continue through the next shift-out
        fork
            convert_random(2000);
            toggle_enable(1990);
        join
        tally("toggled enable");
        fork
            shift_out(-1);
            convert_random(2000);
        join

        // one bin past 65,535
        enable(1'b1);
        saturate(180, FULL + 500, 150000);
        enable(1'b0);
        largest = 0;
        for (int bin = 0; bin < BINS; bin++)
            if (conversions[bin] > conversions[largest])
                largest = bin;
        check(conversions[largest] > FULL,
              $sformatf("bin %0d reached %0d conversions, more than %0d needed",
                        largest, conversions[largest], FULL));
        tally("saturation");
        shift_out(-1);

        // RST in the middle of a shift
        enable(1'b1);
        convert_random(1000);
        enable(1'b0);
        tally("before reset");
        shift_out(200);

        // RST while counting, with TEST_EN held high through it
        enable(1'b1);
        convert_random(500);
        @(posedge CLK);
        #3000 RST = 1'b1;
        repeat (3) @(posedge CLK);
        #1000 RST = 1'b0;
        convert_random(500);
        enable(1'b0);
        tally("reset while counting");
        shift_out(-1);

        check(unknown == 0, $sformatf("%0d CLK edges read CODE or VALID unknown", unknown));
        report();
        $finish;
    end

    initial begin
        #(LIMIT);
        $display("FAIL time-out at %0t ps", $time);
        report();
        $finish;
    end

endmodule
