* INV_X1, written by tlsynth from inv_x1.spec
.subckt INV_X1 A Y VDD VSS VNW
XMN Y A VSS VSS sg13_lv_nmos w=0.900u l=0.130u ng=1
XMP Y A VDD VNW sg13_lv_pmos w=1.200u l=0.130u ng=1
.ends INV_X1
