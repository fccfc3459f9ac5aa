magic
tech ihp-sg13g2
magscale 1 2
<< metal1 >>
rect 0 -44 288 44
<< properties >>
string FIXED_BBOX 0 0 288 1008
<< end >>
