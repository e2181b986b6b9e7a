name       = "mirror_n_1to1"
kind       = "mirror"
device     = "sg13_lv_nmos"
w          = 2.0
l          = 1.0
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "substrate"
nets       = {s = "vss"}
