* psrr: supply rejection of the amplifier at 50 Hz
*
* The figure is the differential gain over the vdd to differential gain.

* The gate nodes of lna have only teraohm DC paths.
.option gmin=1e-15

Vdd   vdd   0 dc {vdd} ac 0
Ibias ibias 0 100n
Vrst  rst   0 0
Vid   vid   0 dc 0 ac 0
Einp  inp   0 vid 0 0.5
Einn  inn   0 vid 0 -0.5
Xdut  inp inn outp outn rst ibias vdd 0 lna
Clp   outp  0 1p
Cln   outn  0 1p

.control
set num_threads=1
alter @Vid[acmag]=1
ac lin 1 50 50
let diff = v(outp) - v(outn)
alter @Vid[acmag]=0
alter @Vdd[acmag]=1
ac lin 1 50 50
let psrr50_db = db(ac1.diff/(v(outp) - v(outn)))
print psrr50_db
.endc
.end
