// TIE, written by char/verilog.tcl
`timescale 1ns / 1ps
`celldefine
module TIE (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VNW,
`endif
    output HI,
    output LO
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
