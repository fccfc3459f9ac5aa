* no net VNW: the PMOS bodies on a well of their own

.subckt row VDD VSS
X0 y1 a1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X1 y1 a1 VDD w_0_504# sg13_lv_pmos w=1.2u l=0.13u
.ends
