include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"
