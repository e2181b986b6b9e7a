name       = "short_l"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 1.0
l          = 0.125
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "substrate"
