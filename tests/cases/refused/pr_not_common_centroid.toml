name       = "pr_not_common_centroid"
kind       = "pseudo_res"
device     = "sg13_lv_pmos"
w          = 0.15
l          = 1.0
stages     = 2
multiplier = {A = 2, B = 2}
pattern    = "AABB"
dummies    = 1
ring       = "nwell"
