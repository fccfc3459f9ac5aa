# A scratch corner named like a signoff corner

[[corner]]
name = "typ_0p80V_25C"
process = "tt"
vdd = 0.80
temp = 25
params = {fbb = 0, clk_low_ps = 1050}

[[corner]]
name = "slow_0p72V_m40C"
process = "ss"
vdd = 0.72
temp = -40
params = {fbb = 0, clk_low_ps = 2925}

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.20
temp = 25
params = {fbb = 0, clk_low_ps = 300}
