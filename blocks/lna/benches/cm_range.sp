* cm_range: first-stage common mode with the two tails 0.62 uA apart
*
* Three OTAs in DC unity feedback. One is nominal, one has 0.62 uA more drawn
* from its NMOS tail node and one 0.62 uA less, which is the difference that plain
* mirrors give at ss 0 C. The first-stage loop must take it up in the slaved part
* of the NMOS tail, so the first-stage common mode moves little and both tails
* keep their headroom.

Vdd   vdd vdd0 0
Vsup  vdd0 0 {vdd}
I0    ib0 0 100n
Ip    ibp 0 100n
Im    ibm 0 100n
X0    on0 op0 vb0 vb0 op0 on0 vb0 vg0 ib0 vdd 0 lna_ota
Xp    onp opp vbp vbp opp onp vbp vgp ibp vdd 0 lna_ota
Xm    onm opm vbm vbm opm onm vbm vgm ibm vdd 0 lna_ota
Idp   xp.tail_n 0 dc 0.62u
Idm   0 xm.tail_n dc 0.62u

.control
set num_threads=1
op
let cm0 = (v(x0.o1p) + v(x0.o1n))/2
let dcm1_more_mv = ((v(xp.o1p) + v(xp.o1n))/2 - cm0)*1e3
let dcm1_less_mv = ((v(xm.o1p) + v(xm.o1n))/2 - cm0)*1e3
let tail_n_more_mv = v(xp.tail_n)*1e3
let tail_n_less_mv = v(xm.tail_n)*1e3
let tail_p_more_mv = (v(vdd) - v(xp.tail_p))*1e3
let tail_p_less_mv = (v(vdd) - v(xm.tail_p))*1e3
let pin_less_mv = (v(xm.tail_p) - (v(xm.o1p) + v(xm.o1n))/2)*1e3
let t2_more_mv = v(xp.t2)*1e3
print dcm1_more_mv dcm1_less_mv tail_n_more_mv tail_n_less_mv tail_p_more_mv tail_p_less_mv
print pin_less_mv t2_more_mv
.endc
.end
