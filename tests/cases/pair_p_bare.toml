name       = "pair_p_bare"
kind       = "pair"
device     = "sg13_lv_pmos"
w          = 0.5
l          = 0.13
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "none"
