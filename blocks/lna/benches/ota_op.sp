* ota_op: operating point of the OTA in DC unity feedback
*
* The NMOS gates sit on the opposite outputs and the PMOS gates on vbp, which
* is where the pseudo-resistors hold them in the amplifier.

Vdd   vdd   0 {vdd}
Ibias ibias 0 100n
Xdut  outn outp vbp vbp outp outn vbp vgn ibias vdd 0 lna_ota

.control
set num_threads=1
op
let idd_ua        = -i(vdd)*1e6
let vds_tail_n_mv = v(xdut.tail_n)*1e3
let vsd_tail_p_mv = (v(vdd) - v(xdut.tail_p))*1e3
let vcm1_mv       = (v(xdut.o1p) + v(xdut.o1n))/2*1e3
let vcm_mv        = (v(outp) + v(outn))/2*1e3
let vbp_mv        = v(vbp)*1e3
print idd_ua vds_tail_n_mv vsd_tail_p_mv vcm1_mv vcm_mv vbp_mv
.endc
.end
