* FILL_4, written by tlsynth from fill_4.spec
.subckt FILL_4 VDD VSS VNW
.ends FILL_4
