// Functional testbench of rca4 over all 512 input vectors
`timescale 1ns / 1ps
module rca4_tb;
    reg  [3:0] a;
    reg  [3:0] b;
    reg        sub;
    wire [3:0] s;
    wire       co;
    wire [3:0] inc;
    wire       inc_co;
    reg  [4:0] expected;
    reg  [4:0] incremented;
    integer    vector;
    integer    mismatches;

    rca4 dut (.A(a), .B(b), .SUB(sub), .S(s), .CO(co), .INC(inc), .INC_CO(inc_co));

    initial begin
        mismatches = 0;
        for (vector = 0; vector < 512; vector = vector + 1) begin
            {sub, b, a} = vector[8:0];
            #1;
            expected = a + (b ^ {4{sub}}) + sub;
            incremented = a + 1;
            if ({co, s} !== expected || {inc_co, inc} !== incremented) begin
                mismatches = mismatches + 1;
                $display("rca4_tb: A=%0d B=%0d SUB=%0d gives CO=%b S=%b INC_CO=%b INC=%b, expected %b and %b",
                         a, b, sub, co, s, inc_co, inc, expected, incremented);
            end
        end
        if (vector != 512 || mismatches != 0)
            $fatal(1, "rca4_tb: %0d of %0d vectors mismatch", mismatches, vector);
        $display("rca4_tb: PASS, %0d vectors", vector);
        $finish;
    end
endmodule
