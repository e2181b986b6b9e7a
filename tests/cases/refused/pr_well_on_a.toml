name       = "pr_well_on_a"
kind       = "pseudo_res"
device     = "sg13_lv_pmos"
w          = 0.15
l          = 1.0
stages     = 2
multiplier = {A = 1, B = 1}
pattern    = "AB"
dummies    = 1
ring       = "nwell"
nets       = {A = {a = "inp_gate", b = "outn", w = "inp_gate"}}
