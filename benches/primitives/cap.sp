* cap: capacitor ratio of every MIM array record
*
* The shared top plate is driven with 1 V at 100 kHz and each letter's bottom
* plate returns its current to ground through a 0 V source, so the figure is
* the ratio of the two letters' capacitances with the wiring's coupling
* included and its capacitance to ground left out.

Vdd vdd 0 {vdd}

Vx1  x1 0 dc 0 ac 1
X1   x1 a1 b1 0 cap_1to1
Va1  a1 0 0
Vb1  b1 0 0

Vx2  x2 0 dc 0 ac 1
X2   x2 a2 b2 0 cap_1to4
Va2  a2 0 0
Vb2  b2 0 0

Vx3  x3 0 dc 0 ac 1
X3   x3 a3 b3 0 cap_1to100
Va3  a3 0 0
Vb3  b3 0 0

.control
ac lin 1 100k 100k
let error = 100 * (mag(i(vb1)) / mag(i(va1)) / 1 - 1)
echo "err_cap_1to1 = $&error"
let error = 100 * (mag(i(vb2)) / mag(i(va2)) / 4 - 1)
echo "err_cap_1to4 = $&error"
let error = 100 * (mag(i(vb3)) / mag(i(va3)) / 100 - 1)
echo "err_cap_1to100 = $&error"
let unit = 1e15 * mag(i(va3)) / (2 * pi * 100k)
echo "unit_ff = $&unit"
.endc
.end
