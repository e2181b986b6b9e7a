* startup: gain of the amplifier after a supply ramp and a reset
*
* Every node starts at 0 V. vdd, rst and the reference ramp up in 100 us,
* rst is held to 300 ms, ten time constants of a gate node on its element in
* reset (about 4 GOhm on 7.6 pF), and released over 10 us, and a 1 mVpp tone
* at 1 kHz starts at 302 ms. The gain is fitted over the five cycles from
* 305 ms to 310 ms with a Hann window, so the settling time is 305 ms from
* the start of the ramp. gain_error_db is that gain less the .ac gain at
* 1 kHz, which runs first from the DC values of the sources. The transient
* takes at most 5 us a step, 62000 steps or more.

* The gate nodes of lna have only teraohm DC paths.
.option gmin=1e-15 method=gear

Vdd   vdd   0 dc {vdd} pwl(0 0 100u {vdd})
Ibias ibias 0 dc 100n pwl(0 0 100u 100n)
Vrst  rst   0 dc 0 pwl(0 0 100u {vdd} 300m {vdd} 300.01m 0)
Vid   vid   0 dc 0 ac 1 sin(0 0.5m 1k 302m)
Einp  inp   0 vid 0 0.5
Einn  inn   0 vid 0 -0.5
Xdut  inp inn outp outn rst ibias vdd 0 lna
* DC-only shorts across every pseudo-resistor stage (see op.sp)
Lgp0 xdut.gn_p sgp0 1e25
Vgp0 sgp0 xdut.x_pr_ng.na1 0.25m
Lgp1 xdut.x_pr_ng.na1 sgp1 1e25
Vgp1 sgp1 xdut.x_pr_ng.na2 0.25m
Lgp2 xdut.x_pr_ng.na2 sgp2 1e25
Vgp2 sgp2 xdut.x_pr_ng.na3 0.25m
Lgp3 xdut.x_pr_ng.na3 sgp3 1e25
Vgp3 sgp3 xdut.prm_p 0.25m
Lgp4 xdut.prm_p sgp4 1e25
Vgp4 sgp4 xdut.x_pr_no.na1 0.25m
Lgp5 xdut.x_pr_no.na1 sgp5 1e25
Vgp5 sgp5 xdut.x_pr_no.na2 0.25m
Lgp6 xdut.x_pr_no.na2 sgp6 1e25
Vgp6 sgp6 xdut.x_pr_no.na3 0.25m
Lgp7 xdut.x_pr_no.na3 sgp7 1e25
Vgp7 sgp7 outn 0.25m
Lgn0 xdut.gn_n sgn0 1e25
Vgn0 sgn0 xdut.x_pr_ng.nb1 0.25m
Lgn1 xdut.x_pr_ng.nb1 sgn1 1e25
Vgn1 sgn1 xdut.x_pr_ng.nb2 0.25m
Lgn2 xdut.x_pr_ng.nb2 sgn2 1e25
Vgn2 sgn2 xdut.x_pr_ng.nb3 0.25m
Lgn3 xdut.x_pr_ng.nb3 sgn3 1e25
Vgn3 sgn3 xdut.prm_n 0.25m
Lgn4 xdut.prm_n sgn4 1e25
Vgn4 sgn4 xdut.x_pr_no.nb1 0.25m
Lgn5 xdut.x_pr_no.nb1 sgn5 1e25
Vgn5 sgn5 xdut.x_pr_no.nb2 0.25m
Lgn6 xdut.x_pr_no.nb2 sgn6 1e25
Vgn6 sgn6 xdut.x_pr_no.nb3 0.25m
Lgn7 xdut.x_pr_no.nb3 sgn7 1e25
Vgn7 sgn7 outp 0.25m
Lpp0 xdut.gp_p spp0 1e25
Vpp0 spp0 xdut.x_pr_p.na1 0.25m
Lpp1 xdut.x_pr_p.na1 spp1 1e25
Vpp1 spp1 xdut.vbp 0.25m
Lpn0 xdut.gp_n spn0 1e25
Vpn0 spn0 xdut.x_pr_p.nb1 0.25m
Lpn1 xdut.x_pr_p.nb1 spn1 1e25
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
print gain_db gain_error_db
.endc
.end
