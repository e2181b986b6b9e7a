name       = "ragged_map"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 1.0
l          = 0.13
fingers    = 2
multiplier = {A = 3, B = 3}
pattern    = ["ABBA", "BA"]
dummies    = 1
ring       = "substrate"
