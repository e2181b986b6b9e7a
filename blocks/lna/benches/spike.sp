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
* shorts across every pseudo-resistor stage for the operating point, opened at 1 ns (see op.sp)
S50_gp0 x50.gn_p 50_sgp0 aidctl 0 aidsw
V50_gp0 50_sgp0 x50.x_pr_ng.na1 0.25m
S50_gp1 x50.x_pr_ng.na1 50_sgp1 aidctl 0 aidsw
V50_gp1 50_sgp1 x50.x_pr_ng.na2 0.25m
S50_gp2 x50.x_pr_ng.na2 50_sgp2 aidctl 0 aidsw
V50_gp2 50_sgp2 x50.x_pr_ng.na3 0.25m
S50_gp3 x50.x_pr_ng.na3 50_sgp3 aidctl 0 aidsw
V50_gp3 50_sgp3 x50.prm_p 0.25m
S50_gp4 x50.prm_p 50_sgp4 aidctl 0 aidsw
V50_gp4 50_sgp4 x50.x_pr_no.na1 0.25m
S50_gp5 x50.x_pr_no.na1 50_sgp5 aidctl 0 aidsw
V50_gp5 50_sgp5 x50.x_pr_no.na2 0.25m
S50_gp6 x50.x_pr_no.na2 50_sgp6 aidctl 0 aidsw
V50_gp6 50_sgp6 x50.x_pr_no.na3 0.25m
S50_gp7 x50.x_pr_no.na3 50_sgp7 aidctl 0 aidsw
V50_gp7 50_sgp7 on50 0.25m
S50_gn0 x50.gn_n 50_sgn0 aidctl 0 aidsw
V50_gn0 50_sgn0 x50.x_pr_ng.nb1 0.25m
S50_gn1 x50.x_pr_ng.nb1 50_sgn1 aidctl 0 aidsw
V50_gn1 50_sgn1 x50.x_pr_ng.nb2 0.25m
S50_gn2 x50.x_pr_ng.nb2 50_sgn2 aidctl 0 aidsw
V50_gn2 50_sgn2 x50.x_pr_ng.nb3 0.25m
S50_gn3 x50.x_pr_ng.nb3 50_sgn3 aidctl 0 aidsw
V50_gn3 50_sgn3 x50.prm_n 0.25m
S50_gn4 x50.prm_n 50_sgn4 aidctl 0 aidsw
V50_gn4 50_sgn4 x50.x_pr_no.nb1 0.25m
S50_gn5 x50.x_pr_no.nb1 50_sgn5 aidctl 0 aidsw
V50_gn5 50_sgn5 x50.x_pr_no.nb2 0.25m
S50_gn6 x50.x_pr_no.nb2 50_sgn6 aidctl 0 aidsw
V50_gn6 50_sgn6 x50.x_pr_no.nb3 0.25m
S50_gn7 x50.x_pr_no.nb3 50_sgn7 aidctl 0 aidsw
V50_gn7 50_sgn7 op50 0.25m
S50_pp0 x50.gp_p 50_spp0 aidctl 0 aidsw
V50_pp0 50_spp0 x50.x_pr_p.na1 0.25m
S50_pp1 x50.x_pr_p.na1 50_spp1 aidctl 0 aidsw
V50_pp1 50_spp1 x50.vbp 0.25m
S50_pn0 x50.gp_n 50_spn0 aidctl 0 aidsw
V50_pn0 50_spn0 x50.x_pr_p.nb1 0.25m
S50_pn1 x50.x_pr_p.nb1 50_spn1 aidctl 0 aidsw
V50_pn1 50_spn1 x50.vbp 0.25m
* The DC-only shorts of the ac benches are 1e25 H inductors, which a transient
* cannot step. Here they are switches, closed for the operating point only.
.model aidsw sw vt=0.5 vh=0.1 ron=1 roff=1e30
Vaid  aidctl 0 pwl(0 1 1n 0)

Cp50  op50  0 1p
Cn50  on50  0 1p

* ---- 500 uVpp ----------------------------------------------------------------------

Ib500 ib500 0 100n
Ep500 ip500 0 sp 0 {pp_large/2}
En500 in500 0 sp 0 {-pp_large/2}
X500  ip500 in500 op500 on500 rst ib500 vdd 0 lna
* shorts across every pseudo-resistor stage for the operating point, opened at 1 ns (see op.sp)
S500_gp0 x500.gn_p 500_sgp0 aidctl 0 aidsw
V500_gp0 500_sgp0 x500.x_pr_ng.na1 0.25m
S500_gp1 x500.x_pr_ng.na1 500_sgp1 aidctl 0 aidsw
V500_gp1 500_sgp1 x500.x_pr_ng.na2 0.25m
S500_gp2 x500.x_pr_ng.na2 500_sgp2 aidctl 0 aidsw
V500_gp2 500_sgp2 x500.x_pr_ng.na3 0.25m
S500_gp3 x500.x_pr_ng.na3 500_sgp3 aidctl 0 aidsw
V500_gp3 500_sgp3 x500.prm_p 0.25m
S500_gp4 x500.prm_p 500_sgp4 aidctl 0 aidsw
V500_gp4 500_sgp4 x500.x_pr_no.na1 0.25m
S500_gp5 x500.x_pr_no.na1 500_sgp5 aidctl 0 aidsw
V500_gp5 500_sgp5 x500.x_pr_no.na2 0.25m
S500_gp6 x500.x_pr_no.na2 500_sgp6 aidctl 0 aidsw
V500_gp6 500_sgp6 x500.x_pr_no.na3 0.25m
S500_gp7 x500.x_pr_no.na3 500_sgp7 aidctl 0 aidsw
V500_gp7 500_sgp7 on500 0.25m
S500_gn0 x500.gn_n 500_sgn0 aidctl 0 aidsw
V500_gn0 500_sgn0 x500.x_pr_ng.nb1 0.25m
S500_gn1 x500.x_pr_ng.nb1 500_sgn1 aidctl 0 aidsw
V500_gn1 500_sgn1 x500.x_pr_ng.nb2 0.25m
S500_gn2 x500.x_pr_ng.nb2 500_sgn2 aidctl 0 aidsw
V500_gn2 500_sgn2 x500.x_pr_ng.nb3 0.25m
S500_gn3 x500.x_pr_ng.nb3 500_sgn3 aidctl 0 aidsw
V500_gn3 500_sgn3 x500.prm_n 0.25m
S500_gn4 x500.prm_n 500_sgn4 aidctl 0 aidsw
V500_gn4 500_sgn4 x500.x_pr_no.nb1 0.25m
S500_gn5 x500.x_pr_no.nb1 500_sgn5 aidctl 0 aidsw
V500_gn5 500_sgn5 x500.x_pr_no.nb2 0.25m
S500_gn6 x500.x_pr_no.nb2 500_sgn6 aidctl 0 aidsw
V500_gn6 500_sgn6 x500.x_pr_no.nb3 0.25m
S500_gn7 x500.x_pr_no.nb3 500_sgn7 aidctl 0 aidsw
V500_gn7 500_sgn7 op500 0.25m
S500_pp0 x500.gp_p 500_spp0 aidctl 0 aidsw
V500_pp0 500_spp0 x500.x_pr_p.na1 0.25m
S500_pp1 x500.x_pr_p.na1 500_spp1 aidctl 0 aidsw
V500_pp1 500_spp1 x500.vbp 0.25m
S500_pn0 x500.gp_n 500_spn0 aidctl 0 aidsw
V500_pn0 500_spn0 x500.x_pr_p.nb1 0.25m
S500_pn1 x500.x_pr_p.nb1 500_spn1 aidctl 0 aidsw
V500_pn1 500_spn1 x500.vbp 0.25m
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
