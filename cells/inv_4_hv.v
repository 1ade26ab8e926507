// INV_4 functional model
`timescale 1ns / 1ps
`celldefine
module inv_4_hv (
    input  wire A,
    output wire Y,
    inout  wire VDD,
    inout  wire VSS
);
    assign Y = ~A;
endmodule
`endcelldefine
