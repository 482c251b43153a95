// ------------------------------------------------------------------------------
// encoding_tb.sv     equations against the kit-cell netlists
// ------------------------------------------------------------------------------

`timescale 1ns/10ps

module encoding_tb;

    logic [31:1] passed;
    logic [16:1] line0;
    logic [8:1]  line1;
    logic [4:1]  line2;
    logic [2:1]  line3;
    logic [1:1]  line4;

    logic [4:0] gray_equations, code_equations;
    wire  [4:0] gray_netlist, code_netlist;

    int passes, failures, findings, predicted;

    // ==========================================================================
    // Thresholds to line stages
    // ==========================================================================

    // Threshold n = 2^k (2j - 1) is stage j of line k.
    for (genvar j = 1; j <= 16; j++) assign line0[j] = passed[2 * j - 1];
    for (genvar j = 1; j <= 8; j++)  assign line1[j] = passed[4 * j - 2];
    for (genvar j = 1; j <= 4; j++)  assign line2[j] = passed[8 * j - 4];
    for (genvar j = 1; j <= 2; j++)  assign line3[j] = passed[16 * j - 8];
    assign line4[1] = passed[16];

    // ==========================================================================
    // Designs under test
    // ==========================================================================

    gadvin_encode equations (
        .line0 (line0),
        .line1 (line1),
        .line2 (line2),
        .line3 (line3),
        .line4 (line4),
        .gray  (gray_equations),
        .code  (code_equations)
    );

    // Odd stages take TS, even stages take TR, the complement of TS once the
    // arbiter has decided.
    parity_gates gates (
        .L0S1 (line0[1]),  .L0R2 (~line0[2]),  .L0S3 (line0[3]),   .L0R4 (~line0[4]),
        .L0S5 (line0[5]),  .L0R6 (~line0[6]),  .L0S7 (line0[7]),   .L0R8 (~line0[8]),
        .L0S9 (line0[9]),  .L0R10(~line0[10]), .L0S11(line0[11]),  .L0R12(~line0[12]),
        .L0S13(line0[13]), .L0R14(~line0[14]), .L0S15(line0[15]),  .L0R16(~line0[16]),
        .L1S1 (line1[1]),  .L1R2 (~line1[2]),  .L1S3 (line1[3]),   .L1R4 (~line1[4]),
        .L1S5 (line1[5]),  .L1R6 (~line1[6]),  .L1S7 (line1[7]),   .L1R8 (~line1[8]),
        .L2S1 (line2[1]),  .L2R2 (~line2[2]),  .L2S3 (line2[3]),   .L2R4 (~line2[4]),
        .L3S1 (line3[1]),  .L3R2 (~line3[2]),
        .L4S1 (line4[1]),
        .G0   (gray_netlist[0]),
        .G1   (gray_netlist[1]),
        .G2   (gray_netlist[2]),
        .G3   (gray_netlist[3]),
        .G4   (gray_netlist[4])
    );

    // The output flops only delay the Gray bits, so they are left out.
    gray_to_binary converter (
        .GQ0  (gray_netlist[0]),
        .GQ1  (gray_netlist[1]),
        .GQ2  (gray_netlist[2]),
        .GQ3  (gray_netlist[3]),
        .GQ4  (gray_netlist[4]),
        .CODE0(code_netlist[0]),
        .CODE1(code_netlist[1]),
        .CODE2(code_netlist[2]),
        .CODE3(code_netlist[3]),
        .CODE4(code_netlist[4])
    );

    // ==========================================================================
    // Checks
    // ==========================================================================

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passes++;
            $display("PASS  %-10s %s", name, detail);
        end else begin
            failures++;
            $display("FAIL  %-10s %s", name, detail);
        end
    endtask

    function automatic string codes();
        return $sformatf("equations gray %b code %0d, netlist gray %b code %0d",
                         gray_equations, code_equations, gray_netlist, code_netlist);
    endfunction

    // ==========================================================================
    // States
    // ==========================================================================

    initial begin
        passes = 0;
        failures = 0;
        findings = 0;
        predicted = 0;

        // Ideal states: thresholds 1..m passed
        for (int m = 0; m <= 31; m++) begin
            for (int n = 1; n <= 31; n++) passed[n] = (n <= m);
            #1;
            check($sformatf("ideal %0d", m),
                  code_equations === 5'(m) && code_netlist === 5'(m) && gray_netlist === gray_equations,
                  codes());
        end

        // Swapped states: n missed, n + 1 passed
        for (int n = 1; n <= 30; n++) begin
            for (int i = 1; i <= 31; i++) passed[i] = (i < n) || (i == n + 1);
            #1;
            check($sformatf("swap %0d", n),
                  gray_netlist === gray_equations && code_netlist === code_equations,
                  codes());
            // The window reads n + 2 when n + 1 is even and n - 2 when it is odd.
            if (int'(code_equations) == ((n % 2) ? n + 2 : n - 2))
                predicted++;
            if (int'(code_equations) < n - 1 || int'(code_equations) > n + 1) begin
                findings++;
                $display("      finding: swap %0d reads %0d, outside %0d..%0d", n, code_equations, n - 1, n + 1);
            end
        end

        $display("swapped states: %0d of 30 read outside their neighbours, %0d of 30 read n + 2 or n - 2 as predicted",
                 findings, predicted);
        $display("%0d passed, %0d failed", passes, failures);
        $finish;
    end

endmodule
