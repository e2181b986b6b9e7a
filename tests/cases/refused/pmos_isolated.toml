name       = "bad_isolated_pmos"
kind       = "pair"
device     = "sg13_lv_pmos"
w          = 2.0
l          = 0.5
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "isolated"
