magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 964 192 1052
rect 75 100 117 900
rect 0 -44 192 44
<< labels >>
flabel metal1 0 -44 192 44 0 FreeSans 256 0 0 0 VSS
port 2 nsew ground bidirectional
flabel metal1 0 964 192 1052 0 FreeSans 256 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 75 100 117 900 0 FreeSans 256 0 0 0 VNW
port 3 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 1008
<< end >>
