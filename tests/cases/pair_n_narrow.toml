name       = "pair_n_narrow"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 0.6
l          = 0.13
fingers    = 4
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "substrate"
