pseudo-resistor element at zero bias, plain stack
* ----------------------------------------------------------------------------
* element.sp           plain pseudo-resistor element at zero bias
* ----------------------------------------------------------------------------

* corner, temperature, stage device, common mode and bank size
.include bench.inc
.csparam vcm={vcm}
.csparam copies={copies}

* The element carries femtoamperes, so gmin sits far below its default, which
* alone would read as 1 TOhm. Every element is a bank of parallel copies to
* lift its DC currents well above abstol, and each figure is scaled back to
* one element.
.option gmin=1e-18 abstol=1e-15 itl1=200 itl2=100

* two stages, gate of each on its outer end, well on the low end a
* The kit's PSP model returns nan on an inner node whose devices all sit at
* exactly zero drain-source voltage, so every far end is held 1 uV off.
va   a     0   dc {vcm}  ac 1
vb   b     0   dc {vcm + 1u}
xs1  mid   a   a   a  stage  mult={copies}
xs2  mid   b   b   a  stage  mult={copies}

* one stage between the same end a and its own far end
vb1  b1    0   dc {vcm + 1u}
xo1  b1    a   a   a  stage  mult={copies}

* two stages with the well on a quiet node at the same level
vw   w     0   dc {vcm}
vbq  bq    0   dc {vcm + 1u}
xq1  midq  a   a   w  stage  mult={copies}
xq2  midq  bq  bq  w  stage  mult={copies}

* one feedback MIM unit of the amplifier
vc   c     0   dc 0  ac 1
xc   c     0   cap_cmim  w=7u  l=7u

.control
set num_threads=1

* The transient fallback of the operating point is switched off, because on
* these femtoampere nodes it can step without end. A failed point then stops.
optran 1 1 1 0 0 0

* small-signal resistance at 1 uHz, MIM unit at 1 kHz
ac lin 1 1e-6 1e-6
let r_two = copies / real(i(vb))
let r_one = copies / real(i(vb1))
let r_quiet = copies / real(i(vbq))
echo "r_two_ohm = $&r_two"
echo "r_one_ohm = $&r_one"
echo "r_quiet_ohm = $&r_quiet"
ac lin 1 1e3 1e3
let c_unit = -imag(i(vc)) / (2 * pi * 1e3)
echo "c_unit_f = $&c_unit"

* DC chord over +-5 mV
let low = vcm - 0.005
let high = vcm + 0.005
dc va $&low $&high 0.005
let chord_two = 0.01 * copies / (i(vb)[2] - i(vb)[0])
let chord_one = 0.01 * copies / (i(vb1)[2] - i(vb1)[0])
echo "chord_two_ohm = $&chord_two"
echo "chord_one_ohm = $&chord_one"
quit
.endc

.end
