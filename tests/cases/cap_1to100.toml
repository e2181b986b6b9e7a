# 1:100 MIM array of the amplifier's size, one feedback unit among 100 input units
name       = "cap_1to100"
kind       = "cap_array"
device     = "cap_cmim"
w          = 7.0
l          = 7.0
multiplier = {A = 1, B = 100}
pattern    = [
    "...BBBBB...",
    ".BBBBBBBBB.",
    ".BBBBBBBBB.",
    "BBBBBBBBBBB",
    "BBBBBBBBBBB",
    "BBBBBABBBBB",
    "BBBBBBBBBBB",
    "BBBBBBBBBBB",
    ".BBBBBBBBB.",
    ".BBBBBBBBB.",
    "...BBBBB...",
]
dummies    = 1
ring       = "none"
nets       = {t = "x", A = {b = "out"}, B = {b = "in"}}
