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

* efficiency factors
noise v(outp, outn) vid dec 50 1u 10meg
let boltzmann = 1.380649e-23
let ut = boltzmann*op1.kelvin/1.602176634e-19
let vn = onoise_total/ac1.midband
let nef = vn*sqrt(2*op1.idd/(pi*ut*4*boltzmann*op1.kelvin*ac1.bandwidth))
let pef = nef^2*op1.supply
print nef pef
.endc
.end
