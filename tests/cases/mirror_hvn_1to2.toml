name       = "mirror_hvn_1to2"
kind       = "mirror"
device     = "sg13_hv_nmos"
w          = 2.0
l          = 2.0
fingers    = 2
multiplier = {A = 2, B = 4}
pattern    = "BBAABB"
dummies    = 1
ring       = "substrate"
nets       = {s = "vss"}
