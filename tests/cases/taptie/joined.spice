* VDD joined to VNW: Magic keeps the name VNW for both

.subckt row VSS VNW
X0 y1 a1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X1 y1 a1 VNW VNW sg13_lv_pmos w=1.2u l=0.13u
.ends
