# The slow scratch corner is missing

[[corner]]
name = "typ_0p80V_25C"
process = "tt"
vdd = 0.80
temp = 25
params = {fbb = 0, clk_low_ps = 1050}
