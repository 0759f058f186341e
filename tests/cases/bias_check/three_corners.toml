kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"
