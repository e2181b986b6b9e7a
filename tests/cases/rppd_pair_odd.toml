# wide rppd pair with three segments a unit, so the b ends sit above the row
name       = "rppd_pair_odd"
kind       = "pair"
device     = "rppd"
w          = 2.0
l          = 6.0
fingers    = 3
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "none"
