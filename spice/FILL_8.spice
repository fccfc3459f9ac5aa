* FILL_8, written by tlsynth from fill_8.spec
.subckt FILL_8 VDD VSS VNW
.ends FILL_8
