* FILL_2, written by tlsynth from fill_2.spec
.subckt FILL_2 VDD VSS VNW
.ends FILL_2
