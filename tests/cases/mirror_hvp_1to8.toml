name       = "mirror_hvp_1to8"
kind       = "mirror"
device     = "sg13_hv_pmos"
w          = 2.0
l          = 2.0
fingers    = 2
multiplier = {A = 1, B = 8}
pattern    = "BBBBABBBB"
dummies    = 1
ring       = "nwell"
nets       = {s = "vdd"}
