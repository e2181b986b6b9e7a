name       = "mirror_n_1to4"
kind       = "mirror"
device     = "sg13_lv_nmos"
w          = 1.0
l          = 2.0
fingers    = 2
multiplier = {A = 1, B = 4}
pattern    = "BBABB"
dummies    = 1
ring       = "substrate"
nets       = {s = "vss"}
