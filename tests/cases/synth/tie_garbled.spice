* deliberate test input: TIE with a missing end
.subckt TIE HI LO VDD VSS VNW
XMN LO HI VSS VSS sg13_lv_nmos w=0.600u l=0.130u ng=1
