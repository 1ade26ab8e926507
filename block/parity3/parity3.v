// 3-input parity from two XX2 in series and a restoring pair of INV_1
`timescale 1ns / 1ps
module parity3 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire P
);
    wire [1:0] stage;
    wire [1:0] stage_n;
    wire       parity_n;

    // parity tree
    xx2_hv xor0 (.A(A), .B(B), .X(stage[0]), .XN(stage_n[0]));
    xx2_hv xor1 (.A(stage[0]), .B(C), .X(stage[1]), .XN(stage_n[1]));

    // output restore
    inv_1_hv restore0 (.A(stage[1]), .Y(parity_n));
    inv_1_hv restore1 (.A(parity_n), .Y(P));
endmodule
