* startup: gain of the amplifier after a supply ramp and a reset
*
* Every node starts at 0 V. vdd, rst and the reference ramp up in 100 us,
* rst is held to 300 ms, ten time constants of a gate node on its element in
* reset, and released over 100 us, and a 1 mVpp tone
* at 1 kHz starts at 302 ms. The gain is fitted over the five cycles from
* 305 ms to 310 ms with a Hann window, so the settling time is 305 ms from
* the start of the ramp. gain_error_db is that gain less the .ac gain at
* 1 kHz, which runs first from the DC values of the sources. offset_mv is
* the differential output over the same window, its mean under the Hann
* window, which takes out the tone. The transient takes at most 5 us a step,
* 62000 steps or more.

* The gate nodes of lna have only teraohm DC paths.
.option gmin=1e-15 method=gear

Vdd   vdd   0 dc {vdd} pwl(0 0 100u {vdd})
Ibias ibias 0 dc 100n pwl(0 0 100u 100n)
Vrst  rst   0 dc 0 pwl(0 0 100u {vdd} 300m {vdd} 300.1m 0)
Vid   vid   0 dc 0 ac 1 sin(0 0.5m 1k 302m)
Einp  inp   0 vid 0 0.5
Einn  inn   0 vid 0 -0.5
Xdut  inp inn outp outn rst ibias vdd 0 lna
* DC-only shorts across every pseudo-resistor stage (see op.sp) for the .ac. A
* transient cannot step the 1e25 H inductors, so a switch in series opens them
* for the transient, which starts from 0 V and needs no operating point.
.model aidsw sw vt=0.5 vh=0.1 ron=1 roff=1e30
Vaid  aidctl 0 dc 1 pwl(0 0 1 0)
Sgp0 xdut.gn_p sgp0a aidctl 0 aidsw
Lgp0 sgp0a sgp0 1e25
Vgp0 sgp0 xdut.x_pr_ng.na1 0.25m
Sgp1 xdut.x_pr_ng.na1 sgp1a aidctl 0 aidsw
Lgp1 sgp1a sgp1 1e25
Vgp1 sgp1 xdut.x_pr_ng.na2 0.25m
Sgp2 xdut.x_pr_ng.na2 sgp2a aidctl 0 aidsw
Lgp2 sgp2a sgp2 1e25
Vgp2 sgp2 xdut.x_pr_ng.na3 0.25m
Sgp3 xdut.x_pr_ng.na3 sgp3a aidctl 0 aidsw
Lgp3 sgp3a sgp3 1e25
Vgp3 sgp3 xdut.prm_p 0.25m
Sgp4 xdut.prm_p sgp4a aidctl 0 aidsw
Lgp4 sgp4a sgp4 1e25
Vgp4 sgp4 xdut.x_pr_no.na1 0.25m
Sgp5 xdut.x_pr_no.na1 sgp5a aidctl 0 aidsw
Lgp5 sgp5a sgp5 1e25
Vgp5 sgp5 xdut.x_pr_no.na2 0.25m
Sgp6 xdut.x_pr_no.na2 sgp6a aidctl 0 aidsw
Lgp6 sgp6a sgp6 1e25
Vgp6 sgp6 xdut.x_pr_no.na3 0.25m
Sgp7 xdut.x_pr_no.na3 sgp7a aidctl 0 aidsw
Lgp7 sgp7a sgp7 1e25
Vgp7 sgp7 outn 0.25m
Sgn0 xdut.gn_n sgn0a aidctl 0 aidsw
Lgn0 sgn0a sgn0 1e25
Vgn0 sgn0 xdut.x_pr_ng.nb1 0.25m
Sgn1 xdut.x_pr_ng.nb1 sgn1a aidctl 0 aidsw
Lgn1 sgn1a sgn1 1e25
Vgn1 sgn1 xdut.x_pr_ng.nb2 0.25m
Sgn2 xdut.x_pr_ng.nb2 sgn2a aidctl 0 aidsw
Lgn2 sgn2a sgn2 1e25
Vgn2 sgn2 xdut.x_pr_ng.nb3 0.25m
Sgn3 xdut.x_pr_ng.nb3 sgn3a aidctl 0 aidsw
Lgn3 sgn3a sgn3 1e25
Vgn3 sgn3 xdut.prm_n 0.25m
Sgn4 xdut.prm_n sgn4a aidctl 0 aidsw
Lgn4 sgn4a sgn4 1e25
Vgn4 sgn4 xdut.x_pr_no.nb1 0.25m
Sgn5 xdut.x_pr_no.nb1 sgn5a aidctl 0 aidsw
Lgn5 sgn5a sgn5 1e25
Vgn5 sgn5 xdut.x_pr_no.nb2 0.25m
Sgn6 xdut.x_pr_no.nb2 sgn6a aidctl 0 aidsw
Lgn6 sgn6a sgn6 1e25
Vgn6 sgn6 xdut.x_pr_no.nb3 0.25m
Sgn7 xdut.x_pr_no.nb3 sgn7a aidctl 0 aidsw
Lgn7 sgn7a sgn7 1e25
Vgn7 sgn7 outp 0.25m
Spp0 xdut.gp_p spp0a aidctl 0 aidsw
Lpp0 spp0a spp0 1e25
Vpp0 spp0 xdut.x_pr_p.na1 0.25m
Spp1 xdut.x_pr_p.na1 spp1a aidctl 0 aidsw
Lpp1 spp1a spp1 1e25
Vpp1 spp1 xdut.vbp 0.25m
Spn0 xdut.gp_n spn0a aidctl 0 aidsw
Lpn0 spn0a spn0 1e25
Vpn0 spn0 xdut.x_pr_p.nb1 0.25m
Spn1 xdut.x_pr_p.nb1 spn1a aidctl 0 aidsw
Lpn1 spn1a spn1 1e25
Vpn1 spn1 xdut.vbp 0.25m
Clp   outp  0 1p
Cln   outn  0 1p

.control
set num_threads=1
ac lin 1 1k 1k
let gain_ac_db = db(v(outp) - v(outn))

tran 5u 310m 0 5u uic
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
linearize vi vo

* Hann window, its edges half a step off the grid
let fin    = 1k
let start  = 305m
let length = 5m
let phase  = 2*pi*fin*time
let inside = (time gt start - 2.5u) and (time lt start + length - 2.5u)
let window = inside*(1 - cos(2*pi*(time - start)/length))
let ci = mean(vi*cos(phase)*window)
let si = mean(vi*sin(phase)*window)
let co = mean(vo*cos(phase)*window)
let so = mean(vo*sin(phase)*window)
let gain_db = db(sqrt(co^2 + so^2)/sqrt(ci^2 + si^2))
let gain_error_db = gain_db - ac1.gain_ac_db
let offset_mv = 1e3*mean(vo*window)/mean(window)
print gain_db gain_error_db offset_mv
.endc
.end
