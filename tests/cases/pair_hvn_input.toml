# thick-oxide NMOS input pair, 80/5 um a device in a 2-D map
name       = "pair_hvn_input"
kind       = "pair"
device     = "sg13_hv_nmos"
w          = 10.0
l          = 5.0
fingers    = 2
multiplier = {A = 8, B = 8}
pattern    = ["ABBAABBA", "BAABBAAB"]
dummies    = 1
ring       = "substrate"
nets       = {A = {d = "outn", g = "inp"}, B = {d = "outp", g = "inn"}, s = "tail"}
