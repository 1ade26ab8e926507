// TIE functional model
`timescale 1ns / 1ps
`celldefine
module tie_hv (
    output wire HI,
    output wire LO,
    inout  wire VDD,
    inout  wire VSS
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
