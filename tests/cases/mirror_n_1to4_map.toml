# 1:4 NMOS mirror as a two-row map
name       = "mirror_n_1to4_map"
kind       = "mirror"
device     = "sg13_lv_nmos"
w          = 1.0
l          = 1.0
fingers    = 2
multiplier = {A = 2, B = 8}
pattern    = ["BBABB", "BBABB"]
dummies    = 1
ring       = "substrate"
nets       = {s = "vss"}
