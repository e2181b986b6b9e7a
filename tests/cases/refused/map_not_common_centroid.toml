name       = "map_off_centre"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 1.0
l          = 0.13
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = ["AB", "AB"]
dummies    = 1
ring       = "substrate"
