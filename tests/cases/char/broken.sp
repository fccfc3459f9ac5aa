* broken: R2 has no value
V1 a 0 1
R1 a b 1k
R2 b 0
X1 a b nosuchcell
.control
op
.endc
.end
