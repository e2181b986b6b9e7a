name       = "rppd_narrow"
kind       = "pair"
device     = "rppd"
w          = 0.45
l          = 10.0
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "substrate"
