* a device of a model the bench does not know

.subckt row VDD VSS VNW
X0 y1 a1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X1 y1 a1 VDD VNW sg13_lv_pmos w=1.2u l=0.13u
X2 VNW VSS dantenna w=0.5u l=0.5u
.ends
