* TAP, written by tlsynth from tap.spec
.subckt TAP VDD VSS VNW
.ends TAP
