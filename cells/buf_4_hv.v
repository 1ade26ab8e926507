// BUF_4 functional model
`timescale 1ns / 1ps
`celldefine
module buf_4_hv (
    input  wire A,
    output wire X,
    inout  wire VDD,
    inout  wire VSS
);
    assign X = A;
endmodule
`endcelldefine
