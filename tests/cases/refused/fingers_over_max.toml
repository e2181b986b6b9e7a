name       = "many_fingers"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 10.0
l          = 0.13
fingers    = 101
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "substrate"
