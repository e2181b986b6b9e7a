# 1:8 PMOS mirror as a two-row map
name       = "mirror_p_1to8_map"
kind       = "mirror"
device     = "sg13_lv_pmos"
w          = 1.0
l          = 1.0
fingers    = 2
multiplier = {A = 2, B = 16}
pattern    = ["BBBBABBBB", "BBBBABBBB"]
dummies    = 1
ring       = "nwell"
nets       = {s = "vdd"}
