# cross-coupled quad without dummy rows or ends
name       = "quad_no_dummies"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 2.0
l          = 0.5
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = ["AB", "BA"]
dummies    = 0
ring       = "substrate"
