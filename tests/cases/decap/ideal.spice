* 10 fF between VDD and VSS, 1 Mohm of leakage beside it
.subckt DECAP_T VDD VSS VNW
C1 VDD VSS 10f
R1 VDD VSS 1meg
.ends DECAP_T
