name       = "rppd_short_segments"
kind       = "pair"
device     = "rppd"
w          = 1.0
l          = 1.5
fingers    = 4
multiplier = {A = 2, B = 2}
pattern    = "ABBA"
dummies    = 1
ring       = "none"
