# long narrow rppd pair in an ABBAABBA row, four segments a unit, no ring
name       = "rppd_pair_long"
kind       = "pair"
device     = "rppd"
w          = 0.5
l          = 40.0
fingers    = 4
multiplier = {A = 4, B = 4}
pattern    = "ABBAABBA"
dummies    = 2
ring       = "none"
