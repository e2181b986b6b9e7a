# thick-oxide NMOS quad map in an isolated p-well
name       = "iso_hvn_pair"
kind       = "pair"
device     = "sg13_hv_nmos"
w          = 10.0
l          = 2.0
fingers    = 2
multiplier = {A = 4, B = 4}
pattern    = ["ABBA", "BAAB"]
dummies    = 1
ring       = "isolated"
