* spike: gain of the amplifier on biphasic spikes of 50 and 500 uVpp
*
* Each spike is a positive and a negative half of 0.5 ms with 10 us edges,
* from 0.2 ms after the operating point. The gain is the output peak-to-peak
* over the input peak-to-peak from 0 to 1.5 ms. The transient takes at most
* 2 us a step, 750 steps or more.

* The gate nodes of lna have only teraohm DC paths.
.option gmin=1e-15

.param pp_small = 50u
.param pp_large = 500u

Vdd   vdd   0 {vdd}
Vrst  rst   0 0
Vsp   sp    0 pwl(0 0 0.2m 0 0.21m 0.5 0.7m 0.5 0.71m -0.5 1.2m -0.5 1.21m 0)

* ---- 50 uVpp -----------------------------------------------------------------------

Ib50  ib50  0 100n
Ep50  ip50  0 sp 0 {pp_small/2}
En50  in50  0 sp 0 {-pp_small/2}
X50   ip50 in50 op50 on50 rst ib50 vdd 0 lna
Cp50  op50  0 1p
Cn50  on50  0 1p

* ---- 500 uVpp ----------------------------------------------------------------------

Ib500 ib500 0 100n
Ep500 ip500 0 sp 0 {pp_large/2}
En500 in500 0 sp 0 {-pp_large/2}
X500  ip500 in500 op500 on500 rst ib500 vdd 0 lna
Cp500 op500 0 1p
Cn500 on500 0 1p

.control
set num_threads=1
tran 2u 1.5m 0 2u
let vi50  = v(ip50) - v(in50)
let vo50  = v(op50) - v(on50)
let vi500 = v(ip500) - v(in500)
let vo500 = v(op500) - v(on500)
meas tran in50_pp pp vi50 from=0 to=1.5m
meas tran out50_pp pp vo50 from=0 to=1.5m
meas tran in500_pp pp vi500 from=0 to=1.5m
meas tran out500_pp pp vo500 from=0 to=1.5m
let gain50_db  = db(out50_pp/in50_pp)
let gain500_db = db(out500_pp/in500_pp)
print gain50_db gain500_db
.endc
.end
