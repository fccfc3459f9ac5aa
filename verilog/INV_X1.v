// INV_X1, written by char/verilog.tcl
`timescale 1ns / 1ps
`celldefine
module INV_X1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VNW,
`endif
    input A,
    output Y
);
    assign Y = !A;

    specify
        (A => Y) = (0.104277, 0.091248);
    endspecify
endmodule
`endcelldefine
