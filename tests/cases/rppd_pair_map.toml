# rppd pair in a 2-D map, one segment a unit, named nets, dummy rows and ring
name       = "rppd_pair_map"
kind       = "pair"
device     = "rppd"
w          = 0.5
l          = 4.0
fingers    = 1
multiplier = {A = 4, B = 4}
pattern    = ["ABBA", "BAAB"]
dummies    = 1
ring       = "substrate"
nets       = {A = {a = "inp", b = "outn"}, B = {a = "inn", b = "outp"}, body = "sub"}
