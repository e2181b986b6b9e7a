# kit minimum width and length, accepted and drawn
name       = "pair_n_at_min"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 0.15
l          = 0.13
fingers    = 1
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "substrate"
