# 1:1 MIM pair as a cross-coupled quad
name       = "cap_1to1"
kind       = "cap_array"
device     = "cap_cmim"
w          = 7.0
l          = 7.0
multiplier = {A = 2, B = 2}
pattern    = ["AB", "BA"]
dummies    = 1
ring       = "none"
