# corner part of the locked stim_channel limits
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

# lowest storage capacitance, weakest and hottest transistors, lowest supply
[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "bcs"

# fastest edges and lowest passives, highest supply, cold
[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = -20
res = "bcs"
cap = "bcs"
