pseudo-resistor element resistance at zero bias
* ----------------------------------------------------------------------------
* pr_element.sp        pseudo-resistor resistance at zero bias
* ----------------------------------------------------------------------------

* corner, temperature, size and common mode
.include bench.inc

* The element carries femtoamperes, so gmin and abstol are set far below the
* defaults. A default gmin of 1 pS would read as 1 TOhm across a junction.
.option gmin=1e-18 abstol=1e-15
.csparam vcm={vcm}

* element, well on the low-impedance end a
va   a  0  dc {vcm}  ac 1
vb   b  0  dc {vcm}
xm1  mid  a  a  a  sg13_lv_pmos  w={wid}  l={len}  ng=1  m=1
xm2  mid  b  b  a  sg13_lv_pmos  w={wid}  l={len}  ng=1  m=1

* one device saturated at zero gate-source voltage, for the hand value
vs   s  0  {vcm}
vd   d  0  {vcm - 0.1}
xm3  d  s  s  s  sg13_lv_pmos  w={wid}  l={len}  ng=1  m=1

.control
set num_threads=1

* small-signal resistance at 1 uHz
ac lin 1 1e-6 1e-6
let r_ac = 1 / real(i(vb))
echo "r_ohm = $&r_ac"

* large-signal chord over +-10 mV and saturation current
let sweep_low = vcm - 0.01
let sweep_high = vcm + 0.01
dc va $&sweep_low $&sweep_high 0.01
let ib = i(vb)
let r_chord = 0.02 / (ib[2] - ib[0])
let isat = i(vd)[1]
echo "r_chord_ohm = $&r_chord"
echo "isat_a = $&isat"
quit
.endc

.end
