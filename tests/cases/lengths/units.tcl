set width 5u
set gap 300
set tolerance 1e-6
set length 130nm
