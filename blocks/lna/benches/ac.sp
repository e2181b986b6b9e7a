* ac: closed-loop gain and the -3 dB corners of the amplifier
*
* The corners are taken against the peak of the sweep. The high-pass corner
* is the last rising crossing and the low-pass corner the first falling one,
* so a dip inside the band narrows the band. A corner outside the sweep
* fails its measure and prints no value.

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

.control
set num_threads=1
ac dec 50 1u 10meg
let gdb = db(v(outp) - v(outn))
let rel = gdb - vecmax(gdb)
meas ac gain_db find gdb at=1k
meas ac fhp_hz when rel=-3.0103 rise=last
meas ac flp_hz when rel=-3.0103 fall=1
let flp_khz = flp_hz/1e3
print flp_khz
.endc
.end
