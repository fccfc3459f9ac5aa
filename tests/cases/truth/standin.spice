* Stand-in for TLMAJ3 in the truth-table bench's tests, no devices: the
* sense nodes follow the input sum in units of VDD = 1.2 V and turn over
* at s0 units, which the test's header sets
.subckt TLMAJ3 CLK A B C Q QN VDD VSS VNW
Bsl sl 0 V = 0.6 - 0.5 * tanh(4 * ((v(a) + v(b) + v(c)) / 1.2 - s0))
Bsr sr 0 V = 0.6 + 0.5 * tanh(4 * ((v(a) + v(b) + v(c)) / 1.2 - s0))
Rq Q 0 1k
Rqn QN 0 1k
.ends TLMAJ3
