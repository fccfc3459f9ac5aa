* two inverters, every body on its supply

.subckt row VDD VSS VNW
X0 y1 a1 VSS VSS sg13_lv_nmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.13u
X1 y1 a1 VDD VNW sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u
X2 y2 y1 VSS VSS sg13_lv_nmos ad=0.306p pd=2.48u
+ as=0.306p ps=2.48u w=0.9u l=0.13u
X3 y2 y1 VDD VNW sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u
.ends
