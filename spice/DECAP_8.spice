* DECAP_8, written by tlsynth from decap_8.spec
.subckt DECAP_8 VDD VSS VNW
XMN VSS VDD VSS VSS sg13_lv_nmos w=1.500u l=2.730u ng=1
XMP VDD VSS VDD VNW sg13_lv_pmos w=1.500u l=2.730u ng=1
.ends DECAP_8
