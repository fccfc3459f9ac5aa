* the first NMOS body on a substrate island, off VSS

.subckt row VDD VSS VNW
X0 y1 a1 VSS a_12_n40# sg13_lv_nmos w=0.9u l=0.13u
X1 y1 a1 VDD VNW sg13_lv_pmos w=1.2u l=0.13u
X2 y2 y1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X3 y2 y1 VDD VNW sg13_lv_pmos w=1.2u l=0.13u
.ends
