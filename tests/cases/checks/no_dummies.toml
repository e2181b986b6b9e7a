# ABBA pair without dummies, whose end fingers see the diffusion end
name       = "no_dummies"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 2.0
l          = 0.5
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 0
ring       = "substrate"
nets       = {A = {d = "outn", g = "inp"}, B = {d = "outp", g = "inn"}, s = "tail"}
