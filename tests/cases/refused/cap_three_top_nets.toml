# two letters on their own top plates beside the dummies' in one row
name       = "cap_three_tops"
kind       = "cap_array"
device     = "cap_cmim"
w          = 7.0
l          = 7.0
multiplier = {A = 2, B = 2}
pattern    = ["AB", "BA"]
dummies    = 1
ring       = "none"
nets       = {A = {t = "ta", b = "ba"}, B = {t = "tb", b = "bb"}}
