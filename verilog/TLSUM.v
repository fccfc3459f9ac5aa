// TLSUM, written by char/verilog.tcl
`timescale 1ns / 1ps
`celldefine
module TLSUM (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VNW,
`endif
    input CLK,
    input A, B, C, K,
    output reg Q,
    output QN
);
    integer sum;

    always @(posedge CLK) begin
        sum = (A ? 1 : 0) + (B ? 1 : 0) + (C ? 1 : 0) + (K ? -2 : 0);
        Q <= sum >= 1;
    end

    assign QN = !Q;
endmodule
`endcelldefine
