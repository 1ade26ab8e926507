// HA_1 functional model
`timescale 1ns / 1ps
`celldefine
module ha_1_hv (
    input  wire A,
    input  wire B,
    output wire S,
    output wire CO,
    inout  wire VDD,
    inout  wire VSS
);
    assign S  = A ^ B;
    assign CO = A & B;
endmodule
`endcelldefine
