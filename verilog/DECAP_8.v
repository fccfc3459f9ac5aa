// DECAP_8, written by char/verilog.tcl
`timescale 1ns / 1ps
`celldefine
module DECAP_8 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VNW
`endif
);
endmodule
`endcelldefine
