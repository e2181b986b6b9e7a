# cross-coupled quad
name       = "quad_n_cross"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 2.0
l          = 0.5
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = ["AB", "BA"]
dummies    = 1
ring       = "substrate"
