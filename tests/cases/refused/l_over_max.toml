name       = "long_l"
kind       = "pair"
device     = "sg13_hv_pmos"
w          = 2.0
l          = 10.005
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "nwell"
