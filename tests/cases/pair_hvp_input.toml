# thick-oxide PMOS input pair, 80/5 um a device in a 2-D map
name       = "pair_hvp_input"
kind       = "pair"
device     = "sg13_hv_pmos"
w          = 10.0
l          = 5.0
fingers    = 2
multiplier = {A = 8, B = 8}
pattern    = ["ABBAABBA", "BAABBAAB"]
dummies    = 1
ring       = "nwell"
nets       = {A = {d = "outp", g = "inp"}, B = {d = "outn", g = "inn"}, s = "tail", body = "tail"}
