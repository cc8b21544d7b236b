kit = "ihp-sg13g2"

[[corner]]
name = "typical"
vdd = 1.2
temp = 27
