* TLMAJ3 with its ports in another order
.subckt TLMAJ3 CLK A B C QN Q VDD VSS VNW
Rq Q 0 1k
Rqn QN 0 1k
.ends TLMAJ3
