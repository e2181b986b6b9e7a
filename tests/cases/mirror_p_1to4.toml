name       = "mirror_p_1to4"
kind       = "mirror"
device     = "sg13_lv_pmos"
w          = 1.0
l          = 2.0
fingers    = 2
multiplier = {A = 1, B = 4}
pattern    = "BBABB"
dummies    = 2
ring       = "nwell"
nets       = {s = "vdd"}
