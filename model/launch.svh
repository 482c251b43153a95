// ------------------------------------------------------------------------------
// launch.svh     clock and START/STOP launch of the model testbenches
// ------------------------------------------------------------------------------

    localparam longint HALF_PERIOD = 5_000_000;     // 100 MHz
    localparam longint LAUNCH      = 300_000;       // START after the rising edge
    localparam longint PULSE       = 1_000_000;

    initial CLK = 1'b0;
    always #(HALF_PERIOD) CLK = !CLK;

    // START and STOP pulses of one conversion, either one first
    task automatic convert(input longint gap);
        longint first, second;
        first  = gap < 0 ? -gap : 0;
        second = gap < 0 ? 0 : gap;
        fork
            begin #(LAUNCH + first)  START = 1'b1; #(PULSE) START = 1'b0; end
            begin #(LAUNCH + second) STOP  = 1'b1; #(PULSE) STOP  = 1'b0; end
        join
    endtask
