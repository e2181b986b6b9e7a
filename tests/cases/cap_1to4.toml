# 1:4 MIM array, two rows
name       = "cap_1to4"
kind       = "cap_array"
device     = "cap_cmim"
w          = 7.0
l          = 7.0
multiplier = {A = 2, B = 8}
pattern    = ["BBABB", "BBABB"]
dummies    = 1
ring       = "substrate"
nets       = {t = "x", A = {b = "out"}, B = {b = "in"}}
