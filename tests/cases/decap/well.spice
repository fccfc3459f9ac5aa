* 10 fF between VDD and VNW alone
.subckt DECAP_W VDD VSS VNW
C1 VDD VNW 10f
.ends DECAP_W
