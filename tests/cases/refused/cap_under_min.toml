name       = "cap_small"
kind       = "cap_array"
device     = "cap_cmim"
w          = 1.1
l          = 7.0
multiplier = {A = 2, B = 2}
pattern    = ["AB", "BA"]
dummies    = 1
ring       = "none"
