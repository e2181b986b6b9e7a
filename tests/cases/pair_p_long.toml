name       = "pair_p_long"
kind       = "pair"
device     = "sg13_lv_pmos"
w          = 5.0
l          = 4.0
fingers    = 1
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 2
ring       = "nwell"
