name       = "hv_narrow"
kind       = "pair"
device     = "sg13_hv_nmos"
w          = 0.295
l          = 0.45
fingers    = 1
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "substrate"
