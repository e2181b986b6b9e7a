# ABBA rppd pair, two segments a unit, one dummy unit at each end, substrate ring
name       = "rppd_pair_abba"
kind       = "pair"
device     = "rppd"
w          = 1.0
l          = 10.0
fingers    = 2
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "substrate"
