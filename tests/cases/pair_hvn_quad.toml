# thick-oxide cross-coupled quad with two dummy rings
name       = "pair_hvn_quad"
kind       = "pair"
device     = "sg13_hv_nmos"
w          = 10.0
l          = 1.0
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = ["AB", "BA"]
dummies    = 2
ring       = "substrate"
