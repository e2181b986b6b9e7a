* offset: OTA input offset in DC unity feedback
*
* Each NMOS gate sits on the opposite output and the PMOS gates on vbp, so the
* differential output is the offset referred to the NMOS gates.

Vdd   vdd   0 {vdd}
Ibias ibias 0 100n
Xdut  outn outp vbp vbp outp outn vbp vgn ibias vdd 0 lna_ota

.control
set num_threads=1
op
let vos_mv = (v(outp) - v(outn))*1e3
print vos_mv
.endc
.end
