# ABBA NMOS pair in an isolated p-well, its NWell ring on its own pin
name       = "iso_n_pair"
kind       = "pair"
device     = "sg13_lv_nmos"
w          = 2.0
l          = 0.5
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "isolated"
nets       = {A = {d = "outn", g = "inp"}, B = {d = "outp", g = "inn"}, s = "tail", body = "pwell", iso = "vdd"}
