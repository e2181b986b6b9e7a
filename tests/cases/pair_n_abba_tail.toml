# ABBA NMOS pair, two fingers a unit, dummies on a named tail net
name       = "pair_n_abba_tail"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 2.0
l          = 0.5
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "substrate"
nets       = {A = {d = "outn", g = "inp"}, B = {d = "outp", g = "inn"}, s = "tail"}
