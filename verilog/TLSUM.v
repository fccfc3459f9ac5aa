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

    // side states of the timing checks
    wire when_B0C0K0 = !B && !C && !K;
    wire when_B1C1K1 = B && C && K;
    wire when_A0C0K0 = !A && !C && !K;
    wire when_A1C1K1 = A && C && K;
    wire when_A0B0K0 = !A && !B && !K;
    wire when_A1B1K1 = A && B && K;
    wire when_A0B0C1 = !A && !B && C;
    wire when_A0B1C0 = !A && B && !C;
    wire when_A0B1C1 = !A && B && C;
    wire when_A1B0C0 = A && !B && !C;
    wire when_A1B0C1 = A && !B && C;
    wire when_A1B1C0 = A && B && !C;

    specify
        (CLK => Q) = (0.325674, 0.392395);
        (CLK => QN) = (0.472993, 0.251238);
        $setuphold (posedge CLK &&& when_B0C0K0, posedge A, 0.03125, 0.046875);
        $setuphold (posedge CLK &&& when_B1C1K1, posedge A, 0.0375, 0.04375);
        $setuphold (posedge CLK &&& when_B0C0K0, negedge A, -0.040625, 0.203125);
        $setuphold (posedge CLK &&& when_B1C1K1, negedge A, 0.03125, 0.1);
        $setuphold (posedge CLK &&& when_A0C0K0, posedge B, 0.03125, 0.046875);
        $setuphold (posedge CLK &&& when_A1C1K1, posedge B, 0.0375, 0.04375);
        $setuphold (posedge CLK &&& when_A0C0K0, negedge B, -0.040625, 0.203125);
        $setuphold (posedge CLK &&& when_A1C1K1, negedge B, 0.03125, 0.1);
        $setuphold (posedge CLK &&& when_A0B0K0, posedge C, 0.03125, 0.046875);
        $setuphold (posedge CLK &&& when_A1B1K1, posedge C, 0.040625, 0.04375);
        $setuphold (posedge CLK &&& when_A0B0K0, negedge C, -0.040625, 0.203125);
        $setuphold (posedge CLK &&& when_A1B1K1, negedge C, 0.03125, 0.1);
        $setuphold (posedge CLK &&& when_A0B0C1, posedge K, 0.03125, 0.053125);
        $setuphold (posedge CLK &&& when_A0B1C0, posedge K, 0.03125, 0.053125);
        $setuphold (posedge CLK &&& when_A0B1C1, posedge K, 0.053125, 0.021875);
        $setuphold (posedge CLK &&& when_A1B0C0, posedge K, 0.03125, 0.053125);
        $setuphold (posedge CLK &&& when_A1B0C1, posedge K, 0.053125, 0.021875);
        $setuphold (posedge CLK &&& when_A1B1C0, posedge K, 0.053125, 0.021875);
        $setuphold (posedge CLK &&& when_A0B0C1, negedge K, 0.01875, 0.125);
        $setuphold (posedge CLK &&& when_A0B1C0, negedge K, 0.01875, 0.125);
        $setuphold (posedge CLK &&& when_A0B1C1, negedge K, 0.003125, 0.146875);
        $setuphold (posedge CLK &&& when_A1B0C0, negedge K, 0.01875, 0.125);
        $setuphold (posedge CLK &&& when_A1B0C1, negedge K, 0.003125, 0.146875);
        $setuphold (posedge CLK &&& when_A1B1C0, negedge K, 0.003125, 0.146875);
        $width (posedge CLK, 0.401562);
        $width (negedge CLK, 0.31);
    endspecify
endmodule
`endcelldefine
