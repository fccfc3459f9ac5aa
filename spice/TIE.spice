* TIE, written by tlsynth from tie.spec
.subckt TIE HI LO VDD VSS VNW
XMN LO HI VSS VSS sg13_lv_nmos w=0.600u l=0.130u ng=1
XMP HI LO VDD VNW sg13_lv_pmos w=0.600u l=0.130u ng=1
.ends TIE
