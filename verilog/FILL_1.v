// FILL_1, written by char/verilog.tcl
`timescale 1ns / 1ps
`celldefine
module FILL_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VNW
`endif
);
endmodule
`endcelldefine
