// TLMAJ3, written by char/verilog.tcl
`timescale 1ns / 1ps
`celldefine
module TLMAJ3 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VNW,
`endif
    input CLK,
    input A, B, C,
    output reg Q,
    output QN
);
    integer sum;

    always @(posedge CLK) begin
        sum = (A ? 1 : 0) + (B ? 1 : 0) + (C ? 1 : 0);
        Q <= sum >= 2;
    end

    assign QN = !Q;

    // side states of the timing checks
    wire when_B0C1 = !B && C;
    wire when_B1C0 = B && !C;
    wire when_A0C1 = !A && C;
    wire when_A1C0 = A && !C;
    wire when_A0B1 = !A && B;
    wire when_A1B0 = A && !B;

    specify
        (CLK => Q) = (0.289414, 0.223551);
        (CLK => QN) = (0.306184, 0.212812);
        $setuphold (posedge CLK &&& when_B0C1, posedge A, 0.034375, 0.053125);
        $setuphold (posedge CLK &&& when_B1C0, posedge A, 0.034375, 0.053125);
        $setuphold (posedge CLK &&& when_B0C1, negedge A, 0.01875, 0.140625);
        $setuphold (posedge CLK &&& when_B1C0, negedge A, 0.01875, 0.140625);
        $setuphold (posedge CLK &&& when_A0C1, posedge B, 0.034375, 0.053125);
        $setuphold (posedge CLK &&& when_A1C0, posedge B, 0.034375, 0.053125);
        $setuphold (posedge CLK &&& when_A0C1, negedge B, 0.021875, 0.140625);
        $setuphold (posedge CLK &&& when_A1C0, negedge B, 0.021875, 0.140625);
        $setuphold (posedge CLK &&& when_A0B1, posedge C, 0.034375, 0.053125);
        $setuphold (posedge CLK &&& when_A1B0, posedge C, 0.034375, 0.053125);
        $setuphold (posedge CLK &&& when_A0B1, negedge C, 0.021875, 0.140625);
        $setuphold (posedge CLK &&& when_A1B0, negedge C, 0.021875, 0.140625);
        $width (posedge CLK, 0.366719);
        $width (negedge CLK, 0.3);
    endspecify
endmodule
`endcelldefine
