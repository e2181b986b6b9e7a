name       = "pair_n_abbaabba"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 4.0
l          = 1.0
fingers    = 2
multiplier = {A = 4, B = 4}
pattern    = "ABBAABBA"
dummies    = 2
ring       = "substrate"
