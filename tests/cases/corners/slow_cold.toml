kit = "ihp-sg13g2"

# CROSSINGS
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
