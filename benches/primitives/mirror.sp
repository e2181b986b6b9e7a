* mirror: output-to-input current ratio of every mirror record
*
* Each mirror takes its reference current in the diode-connected letter A and
* its output B is held at the reference gate voltage, so the two share one
* drain-source voltage and the figure is the ratio error of the drawn cell.
* The reference is 0.5 uA for every square (w/l) of an A unit.

Vdd vdd 0 {vdd}

* ---- NMOS mirrors: reference from vdd, output held at v(ref) ------------------

Iref1  vdd ref1 dc 2u
X1     ref1 0 d1 mirror_n_1to1
E1     o1 0 ref1 0 1
Vout1  o1 d1 0

Iref2  vdd ref2 dc 2u
X2     ref2 0 d2 mirror_n_1to2
E2     o2 0 ref2 0 1
Vout2  o2 d2 0

Iref3  vdd ref3 dc 0.25u
X3     ref3 0 d3 mirror_n_1to4
E3     o3 0 ref3 0 1
Vout3  o3 d3 0

Iref4  vdd ref4 dc 0.25u
X4     ref4 0 d4 mirror_n_1to8
E4     o4 0 ref4 0 1
Vout4  o4 d4 0

Iref5  vdd ref5 dc 1u
X5     ref5 0 d5 mirror_n_1to4_map
E5     o5 0 ref5 0 1
Vout5  o5 d5 0

Iref6  vdd ref6 dc 1u
X6     ref6 0 d6 mirror_hvn_1to2
E6     o6 0 ref6 0 1
Vout6  o6 d6 0

* ---- PMOS mirrors: reference to ground, output held at v(ref) -----------------

Iref7  ref7 0 dc 2u
X7     ref7 vdd d7 mirror_p_1to1
E7     o7 0 ref7 0 1
Vout7  d7 o7 0

Iref8  ref8 0 dc 0.25u
X8     ref8 vdd d8 mirror_p_1to4
E8     o8 0 ref8 0 1
Vout8  d8 o8 0

Iref9  ref9 0 dc 1u
X9     ref9 vdd d9 mirror_p_1to8_map
E9     o9 0 ref9 0 1
Vout9  d9 o9 0

Iref10 ref10 0 dc 0.5u
X10    ref10 vdd d10 mirror_hvp_1to8
E10    o10 0 ref10 0 1
Vout10 d10 o10 0

.control
op
let error = 100 * (i(vout1) / (1 * 2u) - 1)
echo "err_mirror_n_1to1 = $&error"
let error = 100 * (i(vout2) / (2 * 2u) - 1)
echo "err_mirror_n_1to2 = $&error"
let error = 100 * (i(vout3) / (4 * 0.25u) - 1)
echo "err_mirror_n_1to4 = $&error"
let error = 100 * (i(vout4) / (8 * 0.25u) - 1)
echo "err_mirror_n_1to8 = $&error"
let error = 100 * (i(vout5) / (4 * 1u) - 1)
echo "err_mirror_n_1to4_map = $&error"
let error = 100 * (i(vout6) / (2 * 1u) - 1)
echo "err_mirror_hvn_1to2 = $&error"
let error = 100 * (i(vout7) / (1 * 2u) - 1)
echo "err_mirror_p_1to1 = $&error"
let error = 100 * (i(vout8) / (4 * 0.25u) - 1)
echo "err_mirror_p_1to4 = $&error"
let error = 100 * (i(vout9) / (8 * 1u) - 1)
echo "err_mirror_p_1to8_map = $&error"
let error = 100 * (i(vout10) / (8 * 0.5u) - 1)
echo "err_mirror_hvp_1to8 = $&error"
.endc
.end
