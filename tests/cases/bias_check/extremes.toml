include = "tests/cases/bias_check/three_corners.toml"

[[corner]]
name = "least_current"
process = "ff"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "greatest_current"
process = "ss"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"
