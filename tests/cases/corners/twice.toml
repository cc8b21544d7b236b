kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "typical"
process = "ss"
vdd = 1.08
temp = 125
