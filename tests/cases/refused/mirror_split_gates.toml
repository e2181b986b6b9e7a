name       = "mirror_split_gates"
kind       = "mirror"
device     = "sg13_lv_nmos"
w          = 1.0
l          = 1.0
fingers    = 2
multiplier = {A = 1, B = 4}
pattern    = "BBABB"
dummies    = 1
ring       = "substrate"
nets       = {B = {g = "bias"}}
