name       = "pr_even_fingers"
kind       = "pseudo_res"
device     = "sg13_lv_pmos"
w          = 0.6
l          = 1.0
fingers    = 2
stages     = 2
multiplier = {A = 1, B = 1}
pattern    = "AB"
dummies    = 1
ring       = "nwell"
