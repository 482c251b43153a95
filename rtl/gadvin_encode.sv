// ------------------------------------------------------------------------------
// gadvin_encode.sv     thermometer states to Gray and binary
// ------------------------------------------------------------------------------

module gadvin_encode (
    input  logic [16:1] line0,
    input  logic [8:1]  line1,
    input  logic [4:1]  line2,
    input  logic [2:1]  line3,
    input  logic [1:1]  line4,
    output logic [4:0]  gray,
    output logic [4:0]  code
);

    function automatic logic odd_count(input logic [16:1] stages);
        logic found;
        found = 1'b0;
        for (int i = 0; i < 8; i++)
            found |= stages[2 * i + 1] & ~stages[2 * i + 2];
        return found;
    endfunction

    // Gray bits
    // A short line is padded with zeros, as stages beyond its end never pass.
    always_comb begin
        gray[0] = odd_count(line0);
        gray[1] = odd_count({8'b0, line1});
        gray[2] = odd_count({12'b0, line2});
        gray[3] = odd_count({14'b0, line3});
        gray[4] = odd_count({15'b0, line4});
    end

    // Gray to binary
    always_comb
        for (int k = 0; k < 5; k++)
            code[k] = ^(gray >> k);

endmodule
