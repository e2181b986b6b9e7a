name       = "mos_empty_slot"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 0.5
l          = 0.13
fingers    = 1
multiplier = {A = 2, B = 2}
pattern    = "AB.BA"
dummies    = 1
ring       = "substrate"
