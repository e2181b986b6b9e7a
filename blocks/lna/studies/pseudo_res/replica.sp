pseudo-resistor element with gates biased from a replica current
* ----------------------------------------------------------------------------
* replica.sp           replica-biased pseudo-resistor element
* ----------------------------------------------------------------------------

* corner, temperature, supply, stage device, replica current and bank size
.include bench.inc
.csparam vcm={vcm}
.csparam copies={copies}

* femtoampere currents and element banks, see element.sp
.option gmin=1e-18 abstol=1e-15 itl1=200 itl2=100

* supply and the quiet replica of the element's level
vdd  vdd   0   {vdd}
vr   r     0   {vcm}

* replica stages and level-shifting follower
* The follower is thick-oxide, so no gate current loads the replica drain x.
xrep x     g   r   r  stage  mult={mrep}
irep x     0   {irep}
xfol 0     x   g   g  sg13_hv_pmos  w=1u  l=1u  ng=1  m=1
ifol vdd   g   {ifol}
.nodeset v(g)={vcm} v(x)={vcm - 0.5}

* element from end a to end b, b held 1 uV above a as in element.sp
va   a     0   dc {vcm}  ac 1
vb   b     0   dc {vcm + 1u}
xs1  mid   g   a   a  stage  mult={copies}
xs2  mid   g   b   a  stage  mult={copies}

* same element into a floating end b
xf1  midf  g   a   a  stage  mult={copies}
xf2  midf  g   bf  a  stage  mult={copies}

.control
set num_threads=1
optran 1 1 1 0 0 0

* operating point of the loop and the gate current
op
let lift = v(g) - v(r)
let replica_vsd = v(r) - v(x)
let into_b = i(vb) / copies
let shift = v(bf) - v(a)
echo "lift_v = $&lift"
echo "replica_vsd_v = $&replica_vsd"
echo "into_b_a = $&into_b"
echo "shift_v = $&shift"

* small-signal resistance at 1 uHz
ac lin 1 1e-6 1e-6
let r_two = copies / real(i(vb))
echo "r_two_ohm = $&r_two"

* DC chord over +-5 mV, the loop held by its own replica node
let low = vcm - 0.005
let high = vcm + 0.005
dc va $&low $&high 0.005
let chord_two = 0.01 * copies / (i(vb)[2] - i(vb)[0])
echo "chord_two_ohm = $&chord_two"
quit
.endc

.end
