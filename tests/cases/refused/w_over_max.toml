name       = "wide_w"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 10.005
l          = 0.5
fingers    = 3
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "substrate"
