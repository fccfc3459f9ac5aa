* TAP as signoff passes it, supplies apart
.subckt TAP VDD VSS VNW
C0 VDD VNW 0.1f
C1 VNW VSS 0.5f
.ends TAP
