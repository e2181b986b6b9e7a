name       = "pair_p_ababbaba"
kind       = "pair"
device     = "sg13_lv_pmos"
w          = 1.0
l          = 0.25
fingers    = 2
multiplier = {A = 4, B = 4}
pattern    = "ABABBABA"
dummies    = 2
ring       = "nwell"
