* TAP as signoff passes it, VDD joined to VNW
.subckt TAP VSS VNW
C0 VNW VSS 0.5f
.ends TAP
