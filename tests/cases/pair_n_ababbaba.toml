name       = "pair_n_ababbaba"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 8.0
l          = 0.35
fingers    = 4
multiplier = {A = 4, B = 4}
pattern    = "ABABBABA"
dummies    = 2
ring       = "substrate"
