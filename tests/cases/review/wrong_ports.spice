* deliberate test input: TLSUM without its K port
.subckt TLSUM CLK A B C Q QN VDD VSS VNW
XMBL1 BL A VSS VSS sg13_lv_nmos w=0.300u l=0.260u ng=1
.ends TLSUM
