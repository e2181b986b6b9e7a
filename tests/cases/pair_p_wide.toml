name       = "pair_p_wide"
kind       = "pair"
device     = "sg13_lv_pmos"
w          = 10.0
l          = 2.0
fingers    = 4
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "nwell"
