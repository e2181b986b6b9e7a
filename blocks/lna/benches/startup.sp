* startup: gain of the amplifier after a supply ramp and a reset
*
* Every node starts at 0 V. vdd, rst and the reference ramp up in 100 us,
* rst is released at 1 ms, and a 1 mVpp tone at 1 kHz starts at 2 ms. The
* gain is fitted over the five cycles from 5 ms to 10 ms with a Hann window,
* so the settling time is 5 ms from the start of the ramp. gain_error_db is
* that gain less the .ac gain at 1 kHz, which runs first from the DC values
* of the sources. The transient takes at most 5 us a step, 2000 steps or
* more.

* The gate nodes of lna have only teraohm DC paths.
.option gmin=1e-15

Vdd   vdd   0 dc {vdd} pwl(0 0 100u {vdd})
Ibias ibias 0 dc 100n pwl(0 0 100u 100n)
Vrst  rst   0 dc 0 pwl(0 0 100u {vdd} 1m {vdd} 1.01m 0)
Vid   vid   0 dc 0 ac 1 sin(0 0.5m 1k 2m)
Einp  inp   0 vid 0 0.5
Einn  inn   0 vid 0 -0.5
Xdut  inp inn outp outn rst ibias vdd 0 lna
Clp   outp  0 1p
Cln   outn  0 1p

.control
set num_threads=1
ac lin 1 1k 1k
let gain_ac_db = db(v(outp) - v(outn))

tran 5u 10m 0 5u uic
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
linearize vi vo

* Hann window, its edges half a step off the grid
let fin    = 1k
let start  = 5m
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
