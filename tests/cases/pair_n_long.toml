name       = "pair_n_long"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 1.0
l          = 4.0
fingers    = 1
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "none"
