* divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
echo "measure middle 0 $&v(b)"
.endc
.end
