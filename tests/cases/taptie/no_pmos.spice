* NMOS only

.subckt row VDD VSS VNW
X0 y1 a1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X2 y2 y1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
.ends
