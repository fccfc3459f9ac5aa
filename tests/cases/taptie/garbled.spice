* a PMOS line cut short: three nodes

.subckt row VDD VSS VNW
X0 y1 a1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X1 y1 a1 VDD sg13_lv_pmos w=1.2u l=0.13u
.ends
