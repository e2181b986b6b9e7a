* cm: common-mode rejection of the amplifier at 50 and 60 Hz
*
* The same source drives the differential input and then the common mode of
* both inputs. Each figure is the differential gain over the common-mode to
* differential gain at the same frequency.

* The gate nodes of lna have only teraohm DC paths.
.option gmin=1e-15

Vdd   vdd   0 {vdd}
Ibias ibias 0 100n
Vrst  rst   0 0
Vcm   cm    0 dc 0 ac 0
Vid   vid   0 dc 0 ac 0
Einp  inp   cm vid 0 0.5
Einn  inn   cm vid 0 -0.5
Xdut  inp inn outp outn rst ibias vdd 0 lna
Clp   outp  0 1p
Cln   outn  0 1p

.control
set num_threads=1
alter @Vid[acmag]=1
ac lin 3 50 60
let diff = v(outp) - v(outn)
alter @Vid[acmag]=0
alter @Vcm[acmag]=1
ac lin 3 50 60
let cmrr = db(ac1.diff/(v(outp) - v(outn)))
meas ac cmrr50_db find cmrr at=50
meas ac cmrr60_db find cmrr at=60
.endc
.end
