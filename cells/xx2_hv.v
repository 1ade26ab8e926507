// XX2 functional model
`timescale 1ns / 1ps
`celldefine
module xx2_hv (
    input  wire A,
    input  wire B,
    output wire X,
    output wire XN,
    inout  wire VDD,
    inout  wire VSS
);
    assign X  = A ^ B;
    assign XN = ~(A ^ B);
endmodule
`endcelldefine
