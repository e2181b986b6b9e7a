name       = "cap_fingers"
kind       = "cap_array"
device     = "cap_cmim"
w          = 7.0
l          = 7.0
multiplier = {A = 2, B = 2}
pattern    = ["AB", "BA"]
dummies    = 1
ring       = "none"
fingers    = 2
