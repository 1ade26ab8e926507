// TAP model: ties only
`timescale 1ns / 1ps
`celldefine
module tap_hv (
    inout wire VDD,
    inout wire VSS
);
endmodule
`endcelldefine
