pseudo-resistor element resistance at zero bias
* ----------------------------------------------------------------------------
* pr_element.sp        pseudo-resistor resistance at zero bias
* ----------------------------------------------------------------------------

* corner, temperature and size
.include bench.inc

* Tolerances are set far below the defaults because the element carries
* femtoamperes, and a default gmin of 1 pS alone would read as 1 TOhm.
.option gmin=1e-22 abstol=1e-22 reltol=1e-6 vntol=1e-9

* element, well on the low-impedance end a
va   a  0  0.6
vb   b  0  0.6
xm1  mid  a  a  a  sg13_lv_pmos  w={wid}  l={len}  ng=1  m=1
xm2  mid  b  b  a  sg13_lv_pmos  w={wid}  l={len}  ng=1  m=1

.control
set num_threads=1
dc va 0.59 0.61 0.001
let ib = -i(vb)
let r_small = 0.002 / (ib[11] - ib[9])
let r_chord = 0.020 / (ib[20] - ib[0])
echo "r_tohm = $&r_small"
print r_small/1e12 r_chord/1e12
quit
.endc

.end
