name       = "hv_short"
kind       = "pair"
device     = "sg13_hv_pmos"
w          = 1.0
l          = 0.395
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "substrate"
