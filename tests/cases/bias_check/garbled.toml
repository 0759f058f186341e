include = "tests/cases/bias_check/three_corners.toml"

[[corner]]
name = "least_current"
process = "ff"
vdd = "3.0"
temp = 85
res = "wcs"
cap = "wcs"
