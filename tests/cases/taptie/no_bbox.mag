magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal2 >>
rect 70 0 122 1008
<< labels >>
flabel metal2 70 0 122 1008 0 FreeSans 256 0 0 0 VNW
port 3 nsew power bidirectional
<< end >>
