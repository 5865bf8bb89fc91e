include = "tests/cases/crossed/rows.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 3.0
temp = 85
res = "wcs"

[[corner]]
name = "cold"
process = "ss"
vdd = 3.6
temp = -40
