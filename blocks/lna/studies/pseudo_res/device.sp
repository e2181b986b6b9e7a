one pseudo-resistor stage at its operating point
* ----------------------------------------------------------------------------
* device.sp            one stage device for the hand values
* ----------------------------------------------------------------------------

* corner, temperature, stage device, common mode, gate lift and bank size
.include bench.inc
.csparam copies={copies}

* femtoampere currents, see element.sp
.option gmin=1e-18 abstol=1e-15 itl1=200 itl2=100

* saturated at the stage's gate-source voltage, 0.2 V across
vg   g   0  {vcm + lift}
vs   s   0  {vcm}
vsw  sw  0  {vcm}
vd   d   0  {vcm - 0.2}
xsat d   g  s  sw  stage  mult={copies}

* source and drain junctions, well 5 mV either side of the diffusions
vj   j   0  {vcm}
vwp  wp  0  {vcm + 0.005}
vwn  wn  0  {vcm - 0.005}
xjp  j   j  j  wp  stage  mult={copies}
xjn  j   j  j  wn  stage  mult={copies}

.control
set num_threads=1
optran 1 1 1 0 0 0
op
let isat = -i(vs) / copies
let gj = (i(vwn) - i(vwp)) / 0.01 / 2 / copies
echo "isat_a = $&isat"
echo "gj_s = $&gj"
quit
.endc

.end
