// 4-bit ripple-carry adder-subtractor and incrementer from the library's cells
`timescale 1ns / 1ps
module rca4 (
    input  wire [3:0] A,
    input  wire [3:0] B,
    input  wire       SUB,
    output wire [3:0] S,
    output wire       CO,
    output wire [3:0] INC,
    output wire       INC_CO
);
    wire       sub_buffered;
    wire [3:0] operand;
    wire [3:0] operand_n;
    wire [3:0] sum;
    wire [3:0] sum_n;
    wire [4:1] carry;
    wire       carry_n;
    wire [4:1] inc_carry;
    wire       inc_carry_n;

    // SUB drives four XX2 B pins and the first carry in, more than INV_1's limit, so BUF_4 takes them.
    buf_4_hv sub_buffer (.A(SUB), .X(sub_buffered));

    // operand B ^ SUB
    xx2_hv xor0 (.A(B[0]), .B(sub_buffered), .X(operand[0]), .XN(operand_n[0]));
    xx2_hv xor1 (.A(B[1]), .B(sub_buffered), .X(operand[1]), .XN(operand_n[1]));
    xx2_hv xor2 (.A(B[2]), .B(sub_buffered), .X(operand[2]), .XN(operand_n[2]));
    xx2_hv xor3 (.A(B[3]), .B(sub_buffered), .X(operand[3]), .XN(operand_n[3]));

    // carry chain, with the buffered SUB as the first carry in
    fa18_hv add0 (.A(A[0]), .B(operand[0]), .CI(sub_buffered), .S(sum[0]), .CO(carry[1]));
    fa18_hv add1 (.A(A[1]), .B(operand[1]), .CI(carry[1]), .S(sum[1]), .CO(carry[2]));
    fa18_hv add2 (.A(A[2]), .B(operand[2]), .CI(carry[2]), .S(sum[2]), .CO(carry[3]));
    fa18_hv add3 (.A(A[3]), .B(operand[3]), .CI(carry[3]), .S(sum[3]), .CO(carry[4]));

    // Each sum leaves FA18 through pass devices, so INV_1 restores it and a second INV_1 drives the port.
    inv_1_hv sum_restore0 (.A(sum[0]), .Y(sum_n[0]));
    inv_1_hv sum_restore1 (.A(sum[1]), .Y(sum_n[1]));
    inv_1_hv sum_restore2 (.A(sum[2]), .Y(sum_n[2]));
    inv_1_hv sum_restore3 (.A(sum[3]), .Y(sum_n[3]));
    inv_1_hv sum_driver0 (.A(sum_n[0]), .Y(S[0]));
    inv_1_hv sum_driver1 (.A(sum_n[1]), .Y(S[1]));
    inv_1_hv sum_driver2 (.A(sum_n[2]), .Y(S[2]));
    inv_1_hv sum_driver3 (.A(sum_n[3]), .Y(S[3]));

    // The last carry leaves through a pass device, so INV_1 restores it and INV_4 drives the port.
    inv_1_hv restore0 (.A(carry[4]), .Y(carry_n));
    inv_4_hv co_driver (.A(carry_n), .Y(CO));

    // increment lane A + 1, whose constant synthesis ties to tie_hv's HI
    ha_1_hv inc0 (.A(A[0]), .B(1'b1), .S(INC[0]), .CO(inc_carry[1]));
    ha_1_hv inc1 (.A(A[1]), .B(inc_carry[1]), .S(INC[1]), .CO(inc_carry[2]));
    ha_1_hv inc2 (.A(A[2]), .B(inc_carry[2]), .S(INC[2]), .CO(inc_carry[3]));
    ha_1_hv inc3 (.A(A[3]), .B(inc_carry[3]), .S(INC[3]), .CO(inc_carry[4]));

    // The lane's carry out also leaves through a pass device.
    inv_1_hv inc_restore0 (.A(inc_carry[4]), .Y(inc_carry_n));
    inv_1_hv inc_restore1 (.A(inc_carry_n), .Y(INC_CO));
endmodule
