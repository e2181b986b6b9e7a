# 1:1 MIM quad without a dummy ring
name       = "cap_no_dummies"
kind       = "cap_array"
device     = "cap_cmim"
w          = 7.0
l          = 7.0
multiplier = {A = 2, B = 2}
pattern    = ["AB", "BA"]
dummies    = 0
ring       = "none"
