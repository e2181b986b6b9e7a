name       = "pr_pair_4st"
kind       = "pseudo_res"
device     = "sg13_lv_pmos"
w          = 0.15
l          = 1.0
fingers    = 1
stages     = 4
multiplier = {A = 1, B = 1}
pattern    = "AB"
dummies    = 1
ring       = "nwell"
nets       = {A = {a = "inp_gate", b = "outn", g = "vbp"}, B = {a = "inn_gate", b = "outp", g = "vbp"}}
