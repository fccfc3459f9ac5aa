* DECAP_4, written by tlsynth from decap_4.spec
.subckt DECAP_4 VDD VSS VNW
XMN VSS VDD VSS VSS sg13_lv_nmos w=1.500u l=0.780u ng=1
XMP VDD VSS VDD VNW sg13_lv_pmos w=1.500u l=0.780u ng=1
.ends DECAP_4
