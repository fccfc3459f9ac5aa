# Synthesiser limits, written by studies/studygates.tcl (make study-gates)
# from doc/study-gates.csv: every swept gate within them met its truth-table
# rows at both 1.2 V corners. max_decision is the most fingers either bank
# may conduct at a pattern whose sum is T or T - 1.
max_fanin    8
max_weight   3
max_decision 11
