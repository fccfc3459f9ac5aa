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

    specify
        (CLK => Q) = (0.325674, 0.392395);
        (CLK => QN) = (0.472993, 0.251238);
        $setuphold (posedge CLK, posedge A, 0.0375, 0.04375);
        $setuphold (posedge CLK, negedge A, 0.03125, 0.1);
        $setuphold (posedge CLK, posedge B, 0.0375, 0.04375);
        $setuphold (posedge CLK, negedge B, 0.03125, 0.1);
        $setuphold (posedge CLK, posedge C, 0.040625, 0.04375);
        $setuphold (posedge CLK, negedge C, 0.03125, 0.1);
        $setuphold (posedge CLK, posedge K, 0.053125, 0.021875);
        $setuphold (posedge CLK, negedge K, 0.003125, 0.146875);
        $width (posedge CLK, 0.401562);
        $width (negedge CLK, 0.31);
    endspecify
endmodule
`endcelldefine
