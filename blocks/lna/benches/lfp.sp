* lfp: gain and distortion of the amplifier on 10 Hz tones of 0.5 and 5 mVpp
*
* The tones start at 0 s from the operating point, because the high-pass time
* constant runs to minutes at the cold corners. The response is left 1 s (10
* cycles) to settle and the tones are fitted over the next 5 whole cycles,
* 1 s to 1.5 s, on the 100 us grid of the run. The fit is weighted by a Hann
* window over those cycles, because with a flat one the tail of the 0.5 Hz
* high-pass transient moved THD by 0.7 %. THD takes harmonics 2 to 9. The
* transient takes at most 100 us a step, 15000 steps or more.

* The gate nodes of lna have only teraohm DC paths. With the default reltol the
* small tone read 1.7 dB low at the cold crossings, where those nodes drift by
* millivolts a second in the integration alone (a PMOS gate rose 8 mV in 1.5 s
* against 0.34 fA of DC current); gear damps the hot corners' tones instead.
.option gmin=1e-15 reltol=1e-5

.param amp_small = 0.25m
.param amp_large = 2.5m

Vdd   vdd   0 {vdd}
Vrst  rst   0 0
Vtone tone  0 dc 0 sin(0 1 10)

* ---- 0.5 mVpp ----------------------------------------------------------------------

Ib05  ib05  0 100n
Ep05  ip05  0 tone 0 {amp_small/2}
En05  in05  0 tone 0 {-amp_small/2}
X05   ip05 in05 op05 on05 rst ib05 vdd 0 lna
* shorts across every pseudo-resistor stage for the operating point, opened at 1 ns (see op.sp)
S05_gp0 x05.gn_p 05_sgp0 aidctl 0 aidsw
V05_gp0 05_sgp0 x05.x_pr_ng.na1 0.25m
S05_gp1 x05.x_pr_ng.na1 05_sgp1 aidctl 0 aidsw
V05_gp1 05_sgp1 x05.x_pr_ng.na2 0.25m
S05_gp2 x05.x_pr_ng.na2 05_sgp2 aidctl 0 aidsw
V05_gp2 05_sgp2 x05.x_pr_ng.na3 0.25m
S05_gp3 x05.x_pr_ng.na3 05_sgp3 aidctl 0 aidsw
V05_gp3 05_sgp3 x05.prm_p 0.25m
S05_gp4 x05.prm_p 05_sgp4 aidctl 0 aidsw
V05_gp4 05_sgp4 x05.x_pr_no.na1 0.25m
S05_gp5 x05.x_pr_no.na1 05_sgp5 aidctl 0 aidsw
V05_gp5 05_sgp5 x05.x_pr_no.na2 0.25m
S05_gp6 x05.x_pr_no.na2 05_sgp6 aidctl 0 aidsw
V05_gp6 05_sgp6 x05.x_pr_no.na3 0.25m
S05_gp7 x05.x_pr_no.na3 05_sgp7 aidctl 0 aidsw
V05_gp7 05_sgp7 on05 0.25m
S05_gn0 x05.gn_n 05_sgn0 aidctl 0 aidsw
V05_gn0 05_sgn0 x05.x_pr_ng.nb1 0.25m
S05_gn1 x05.x_pr_ng.nb1 05_sgn1 aidctl 0 aidsw
V05_gn1 05_sgn1 x05.x_pr_ng.nb2 0.25m
S05_gn2 x05.x_pr_ng.nb2 05_sgn2 aidctl 0 aidsw
V05_gn2 05_sgn2 x05.x_pr_ng.nb3 0.25m
S05_gn3 x05.x_pr_ng.nb3 05_sgn3 aidctl 0 aidsw
V05_gn3 05_sgn3 x05.prm_n 0.25m
S05_gn4 x05.prm_n 05_sgn4 aidctl 0 aidsw
V05_gn4 05_sgn4 x05.x_pr_no.nb1 0.25m
S05_gn5 x05.x_pr_no.nb1 05_sgn5 aidctl 0 aidsw
V05_gn5 05_sgn5 x05.x_pr_no.nb2 0.25m
S05_gn6 x05.x_pr_no.nb2 05_sgn6 aidctl 0 aidsw
V05_gn6 05_sgn6 x05.x_pr_no.nb3 0.25m
S05_gn7 x05.x_pr_no.nb3 05_sgn7 aidctl 0 aidsw
V05_gn7 05_sgn7 op05 0.25m
S05_pp0 x05.gp_p 05_spp0 aidctl 0 aidsw
V05_pp0 05_spp0 x05.x_pr_p.na1 0.25m
S05_pp1 x05.x_pr_p.na1 05_spp1 aidctl 0 aidsw
V05_pp1 05_spp1 x05.vbp 0.25m
S05_pn0 x05.gp_n 05_spn0 aidctl 0 aidsw
V05_pn0 05_spn0 x05.x_pr_p.nb1 0.25m
S05_pn1 x05.x_pr_p.nb1 05_spn1 aidctl 0 aidsw
V05_pn1 05_spn1 x05.vbp 0.25m
* The DC-only shorts of the ac benches are 1e25 H inductors, which a transient
* cannot step. Here they are switches, closed for the operating point only.
.model aidsw sw vt=0.5 vh=0.1 ron=1 roff=1e30
Vaid  aidctl 0 pwl(0 1 1n 0)

Cp05  op05  0 1p
Cn05  on05  0 1p

* ---- 5 mVpp ------------------------------------------------------------------------

Ib5   ib5   0 100n
Ep5   ip5   0 tone 0 {amp_large/2}
En5   in5   0 tone 0 {-amp_large/2}
X5    ip5 in5 op5 on5 rst ib5 vdd 0 lna
* shorts across every pseudo-resistor stage for the operating point, opened at 1 ns (see op.sp)
S5_gp0 x5.gn_p 5_sgp0 aidctl 0 aidsw
V5_gp0 5_sgp0 x5.x_pr_ng.na1 0.25m
S5_gp1 x5.x_pr_ng.na1 5_sgp1 aidctl 0 aidsw
V5_gp1 5_sgp1 x5.x_pr_ng.na2 0.25m
S5_gp2 x5.x_pr_ng.na2 5_sgp2 aidctl 0 aidsw
V5_gp2 5_sgp2 x5.x_pr_ng.na3 0.25m
S5_gp3 x5.x_pr_ng.na3 5_sgp3 aidctl 0 aidsw
V5_gp3 5_sgp3 x5.prm_p 0.25m
S5_gp4 x5.prm_p 5_sgp4 aidctl 0 aidsw
V5_gp4 5_sgp4 x5.x_pr_no.na1 0.25m
S5_gp5 x5.x_pr_no.na1 5_sgp5 aidctl 0 aidsw
V5_gp5 5_sgp5 x5.x_pr_no.na2 0.25m
S5_gp6 x5.x_pr_no.na2 5_sgp6 aidctl 0 aidsw
V5_gp6 5_sgp6 x5.x_pr_no.na3 0.25m
S5_gp7 x5.x_pr_no.na3 5_sgp7 aidctl 0 aidsw
V5_gp7 5_sgp7 on5 0.25m
S5_gn0 x5.gn_n 5_sgn0 aidctl 0 aidsw
V5_gn0 5_sgn0 x5.x_pr_ng.nb1 0.25m
S5_gn1 x5.x_pr_ng.nb1 5_sgn1 aidctl 0 aidsw
V5_gn1 5_sgn1 x5.x_pr_ng.nb2 0.25m
S5_gn2 x5.x_pr_ng.nb2 5_sgn2 aidctl 0 aidsw
V5_gn2 5_sgn2 x5.x_pr_ng.nb3 0.25m
S5_gn3 x5.x_pr_ng.nb3 5_sgn3 aidctl 0 aidsw
V5_gn3 5_sgn3 x5.prm_n 0.25m
S5_gn4 x5.prm_n 5_sgn4 aidctl 0 aidsw
V5_gn4 5_sgn4 x5.x_pr_no.nb1 0.25m
S5_gn5 x5.x_pr_no.nb1 5_sgn5 aidctl 0 aidsw
V5_gn5 5_sgn5 x5.x_pr_no.nb2 0.25m
S5_gn6 x5.x_pr_no.nb2 5_sgn6 aidctl 0 aidsw
V5_gn6 5_sgn6 x5.x_pr_no.nb3 0.25m
S5_gn7 x5.x_pr_no.nb3 5_sgn7 aidctl 0 aidsw
V5_gn7 5_sgn7 op5 0.25m
S5_pp0 x5.gp_p 5_spp0 aidctl 0 aidsw
V5_pp0 5_spp0 x5.x_pr_p.na1 0.25m
S5_pp1 x5.x_pr_p.na1 5_spp1 aidctl 0 aidsw
V5_pp1 5_spp1 x5.vbp 0.25m
S5_pn0 x5.gp_n 5_spn0 aidctl 0 aidsw
V5_pn0 5_spn0 x5.x_pr_p.nb1 0.25m
S5_pn1 x5.x_pr_p.nb1 5_spn1 aidctl 0 aidsw
V5_pn1 5_spn1 x5.vbp 0.25m
Cp5   op5   0 1p
Cn5   on5   0 1p

.control
set num_threads=1
tran 100u 1.5 0 100u
let vi05 = v(ip05) - v(in05)
let vo05 = v(op05) - v(on05)
let vi5  = v(ip5) - v(in5)
let vo5  = v(op5) - v(on5)
linearize vi05 vo05 vi5 vo5

* Hann window, its edges half a step off the grid
let fin    = 10
let start  = 1
let length = 0.5
let phase  = 2*pi*fin*time
let inside = (time gt start - 50u) and (time lt start + length - 50u)
let window = inside*(1 - cos(2*pi*(time - start)/length))

* fundamentals
let ci05 = mean(vi05*cos(phase)*window)
let si05 = mean(vi05*sin(phase)*window)
let co05 = mean(vo05*cos(phase)*window)
let so05 = mean(vo05*sin(phase)*window)
let gain05_db = db(sqrt(co05^2 + so05^2)/sqrt(ci05^2 + si05^2))
let ci5 = mean(vi5*cos(phase)*window)
let si5 = mean(vi5*sin(phase)*window)
let co5 = mean(vo5*cos(phase)*window)
let so5 = mean(vo5*sin(phase)*window)
let gain5_db = db(sqrt(co5^2 + so5^2)/sqrt(ci5^2 + si5^2))
print gain05_db gain5_db

* harmonics of the large tone
let harmonics = 0
let order = 2
while order le 9
  let ch = mean(vo5*cos(order*phase)*window)
  let sh = mean(vo5*sin(order*phase)*window)
  let harmonics = harmonics + ch^2 + sh^2
  let order = order + 1
end
let thd5_pct = 100*sqrt(harmonics/(co5^2 + so5^2))
print thd5_pct
.endc
.end
