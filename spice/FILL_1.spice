* FILL_1, written by tlsynth from fill_1.spec
.subckt FILL_1 VDD VSS VNW
.ends FILL_1
