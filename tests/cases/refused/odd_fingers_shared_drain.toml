name       = "odd_shared"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 1.0
l          = 0.13
fingers    = 1
multiplier = {A = 4, B = 4}
pattern    = "ABABBABA"
dummies    = 1
ring       = "substrate"
