name       = "mirror_n_1to8"
kind       = "mirror"
device     = "sg13_lv_nmos"
w          = 1.0
l          = 2.0
fingers    = 2
multiplier = {A = 1, B = 8}
pattern    = "BBBBABBBB"
dummies    = 1
ring       = "substrate"
nets       = {s = "vss"}
