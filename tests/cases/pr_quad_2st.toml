name       = "pr_quad_2st"
kind       = "pseudo_res"
device     = "sg13_lv_pmos"
w          = 0.15
l          = 1.0
fingers    = 1
stages     = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "nwell"
