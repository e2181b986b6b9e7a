# thick-oxide PMOS input pair, 80/5 um a device in a 2-D map
name       = "pair_hvp_input"
kind       = "pair"
device     = "sg13_hv_pmos"
w          = 20.0
l          = 5.0
fingers    = 4
multiplier = {A = 4, B = 4}
pattern    = ["ABBA", "BAAB"]
dummies    = 1
ring       = "nwell"
nets       = {A = {d = "outp", g = "inp"}, B = {d = "outn", g = "inn"}, s = "tail", body = "tail"}
