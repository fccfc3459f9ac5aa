// TLDFF, written by char/verilog.tcl
`timescale 1ns / 1ps
`celldefine
module TLDFF (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VNW,
`endif
    input CLK,
    input D,
    output reg Q,
    output QN
);
    integer sum;

    always @(posedge CLK) begin
        sum = (D ? 1 : 0);
        Q <= sum >= 1;
    end

    assign QN = !Q;

    specify
        (CLK => Q) = (0.3163, 0.383927);
        (CLK => QN) = (0.464612, 0.241567);
        $setuphold (posedge CLK, posedge D, 0.03125, 0.046875);
        $setuphold (posedge CLK, negedge D, -0.046875, 0.196875);
        $width (posedge CLK, 0.473906);
        $width (negedge CLK, 0.28);
    endspecify
endmodule
`endcelldefine
