* noise: input-referred noise and the efficiency factors of the amplifier
*
* irn_uvrms is the input-referred noise from 1 Hz to 10 kHz. NEF and PEF take
* the output noise over the whole sweep divided by the peak gain, the -3 dB
* bandwidth of the same response (corners as in the ac bench), the supply
* current of the operating point and the simulation temperature.

* The gate nodes of lna have only teraohm DC paths.
.option gmin=1e-15

Vdd   vdd   0 {vdd}
Ibias ibias 0 100n
Vrst  rst   0 0
Vid   vid   0 dc 0 ac 1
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
Btemp kelvin 0 v = temper + 273.15

.control
set num_threads=1
op
let idd = -i(vdd)
let supply = v(vdd)
let kelvin = v(kelvin)

ac dec 50 1u 10meg
let gain = mag(v(outp) - v(outn))
let midband = vecmax(gain)
let rel = db(gain/midband)
meas ac fhp_hz when rel=-3.0103 rise=last
meas ac flp_hz when rel=-3.0103 fall=1
let bandwidth = flp_hz - fhp_hz

* ngspice's inoise_total read 1 % high in power for a flat input spectrum
* under the gain's slope near 10 kHz, so the spectrum itself is integrated.
noise v(outp, outn) vid dec 50 1 10k
setplot previous
let band = integ(inoise_spectrum^2)
let irn_uvrms = sqrt(band[length(band) - 1])*1e6
print irn_uvrms

* Efficiency factors, from the output noise above the high-pass corner. Below it
* the teraohm DC paths reach 0.5 V/sqrt(Hz) at 1 uHz, which is not in the band.
let fstart = ac1.fhp_hz
noise v(outp, outn) vid dec 50 $&fstart 10meg
let boltzmann = 1.380649e-23
let ut = boltzmann*op1.kelvin/1.602176634e-19
let vn = onoise_total/ac1.midband
let nef = vn*sqrt(2*op1.idd/(pi*ut*4*boltzmann*op1.kelvin*ac1.bandwidth))
let pef = nef^2*op1.supply
print nef pef
.endc
.end
