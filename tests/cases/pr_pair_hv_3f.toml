name       = "pr_pair_hv_3f"
kind       = "pseudo_res"
device     = "sg13_hv_pmos"
w          = 0.9
l          = 1.0
fingers    = 3
stages     = 2
multiplier = {A = 1, B = 1}
pattern    = "AB"
dummies    = 1
ring       = "nwell"
nets       = {A = {w = "wella"}, B = {w = "wellb"}}
