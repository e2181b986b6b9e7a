# 6.0 um plates: each row with dummies needs two TopMetal2 straps
name       = "cap_short"
kind       = "cap_array"
device     = "cap_cmim"
w          = 6.0
l          = 6.0
multiplier = {A = 1, B = 8}
pattern    = ["BBB", "BAB", "BBB"]
dummies    = 1
ring       = "none"
