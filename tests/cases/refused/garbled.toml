name = "garbled"
kind = "pair
device = sg13_lv_nmos
