* TLMAJ3 netlist cut short
.subckt TLMAJ3 CLK A B C Q QN VDD VSS VNW
XMBL1 BL A VSS VSS sg13_lv_nmos w=0.300u l=
