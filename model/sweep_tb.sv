// ------------------------------------------------------------------------------
// sweep_tb.sv     direct interval sweep of one model instance
// ------------------------------------------------------------------------------

`timescale 1fs/1fs

// One conversion a CLK period, the interval stepping by +step_fs from
// +from_fs to +to_fs. Each line printed is the interval, the code and VALID.

module sweep_tb;

    logic       START, STOP, RST, CLK;
    logic [4:0] CODE;
    logic       VALID;

    longint from_fs, to_fs, step_fs, interval;

    gadvin_model converter (.*);

    `include "launch.svh"

    initial begin
        if (!$value$plusargs("from_fs=%d", from_fs) || !$value$plusargs("to_fs=%d", to_fs)
                || !$value$plusargs("step_fs=%d", step_fs) || step_fs <= 0)
            $fatal(1, "sweep_tb: give +from_fs, +to_fs and a positive +step_fs");
        {START, STOP} = 2'b00;
        RST = 1'b1;
        repeat (3) @(posedge CLK);
        RST = 1'b0;
        repeat (2) @(posedge CLK);

        // the code of a conversion is read at the next rising edge
        for (interval = from_fs; interval <= to_fs; interval += step_fs) begin
            convert(interval);
            @(posedge CLK);
            $display("%0d %0d %0d", interval, CODE, VALID);
        end
        $finish;
    end

endmodule
