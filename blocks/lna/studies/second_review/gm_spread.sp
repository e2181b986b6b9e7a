weak-inversion gm, rppd and MIM spread for the shaper
* ----------------------------------------------------------------------------
* gm_spread.sp         transconductor gm, rppd and MIM over corners
* ----------------------------------------------------------------------------

* MOS, resistor and capacitor corners and temperature
.include bench.inc

* one half of a pair, gate set by a diode-connected copy at 100 nA
* The measured device sits at a drain of 0.6 V so that it is saturated at
* every corner. Its current differs from 100 nA, so gm/ID is the figure.
ibias  0   dg  100n
xm1    dg  dg  0  0  sg13_lv_nmos  w=5u  l=2u  ng=1  m=1
vac    dg  g2  dc 0  ac 1
vd2    d2  0   0.6
xm2    d2  g2  0  0  sg13_lv_nmos  w=5u  l=2u  ng=1  m=1

* degeneration resistor, 10 squares of 1 um
vr    rt  0  dc 0.1
xr1   rt  0  0  rppd  w=1u  l=10u

* MIM unit of 10 x 10 um driven at 1 kHz
vc    ct  0  dc 0  ac 1
xc1   ct  0  cap_cmim  w=10u  l=10u

.control
set num_threads=1
op
let resistance = 0.1 / (-i(vr))
let vgs = v(dg)
let drain_current = i(vd2)
echo "r_ohm = $&resistance"
echo "vgs_v = $&vgs"
echo "id_a = $&drain_current"
set bias_current = $&drain_current
ac lin 1 1e3 1e3
let gm_per_id = real(i(vd2)) / $bias_current
let capacitance = imag(-i(vc)) / (2 * pi * 1e3)
echo "gm_id = $&gm_per_id"
echo "c_f = $&capacitance"
quit
.endc

.end
