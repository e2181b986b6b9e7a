name       = "pr_parallel_letters"
kind       = "pseudo_res"
device     = "sg13_lv_pmos"
w          = 0.15
l          = 1.0
stages     = 2
multiplier = {A = 1, B = 1}
pattern    = "AB"
dummies    = 1
ring       = "nwell"
nets       = {A = {a = "inp_gate", b = "outn", g = "vbp"}, B = {a = "outn", b = "inp_gate", g = "vbp"}}
