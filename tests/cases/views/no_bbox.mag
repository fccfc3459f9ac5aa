magic
tech ihp-sg13g2
magscale 1 2
<< metal1 >>
rect 0 -44 288 44
<< properties >>
string MASKHINTS_PSD
<< end >>
