// FA18 functional model
`timescale 1ns / 1ps
`celldefine
module fa18_hv (
    input  wire A,
    input  wire B,
    input  wire CI,
    output wire S,
    output wire CO,
    inout  wire VDD,
    inout  wire VSS
);
    assign S  = A ^ B ^ CI;
    assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
`endcelldefine
