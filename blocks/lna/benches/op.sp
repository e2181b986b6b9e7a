* op: operating point and gate shift of the amplifier
*
* Newton iteration cannot resolve the inner nodes of the pseudo-resistors,
* whose stages carry attoamperes at cold corners, so the operating point is
* taken with a DC-only short across every stage (1e25 H, open from 1 uHz up)
* and 0.25 mV in series, which keeps every stage off zero drain-source
* voltage. The gate then sits 2 mV above the output in the operating point.
*
* Every DC current at an NMOS gate node flows either through its element to
* the opposite output or through a junction into a well on vgn, because every
* diffusion on a gate node sits in such a well and the OTA's thick-oxide
* gates draw none. The gate therefore settles between the output and vgn,
* and gate_shift_mv is that bound, the larger of |out - vgn| on both sides.
* The PMOS gates see only vbp in the same way. The well diodes stand for the
* well-to-substrate junctions that the kit's PMOS model leaves out, and they
* load the outputs, vgn and vbp, which the bench reads. Their sizes are the
* drawn wells of the pseudo-resistor cells, plus 20 x 6 um for each lone
* device until the layout exists.

.option gmin=1e-15

Vdd   vdd   0 {vdd}
Ibias ibias 0 100n
Vrst  rst   0 0
Vinp  inp   0 0
Vinn  inn   0 0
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

* well diodes: lna_pr_no on each output, lna_pr_ng on vgn, lna_pr_p on vbp
Xwop  outn 0 ddnwpsub w=6.33u l=65.8u
Xwon  outp 0 ddnwpsub w=6.33u l=65.8u
Xwgp  xdut.vgn 0 ddnwpsub w=6.93u l=65.8u
Xwgn  xdut.vgn 0 ddnwpsub w=6.93u l=65.8u
Xwpp  xdut.vbp 0 ddnwpsub w=6.33u l=45.04u
Xwpn  xdut.vbp 0 ddnwpsub w=6.33u l=45.04u
* lone devices: two on each output, five on vgn, two on vbp
Xwlop outn 0 ddnwpsub w=6u l=40u
Xwlon outp 0 ddnwpsub w=6u l=40u
Xwlg  xdut.vgn 0 ddnwpsub w=6u l=100u
Xwlp  xdut.vbp 0 ddnwpsub w=6u l=40u

.control
set num_threads=1
op
let idd_ua        = -i(vdd)*1e6
let vds_tail_n_mv = v(xdut.x_ota.tail_n)*1e3
let vsd_tail_p_mv = (v(vdd) - v(xdut.x_ota.tail_p))*1e3
let vcm_mv        = (v(outp) + v(outn))/2*1e3
let vgn_mv        = v(xdut.vgn)*1e3
let shift_p       = abs(v(outn) - v(xdut.vgn))*1e3
let shift_n       = abs(v(outp) - v(xdut.vgn))*1e3
let gate_shift_mv = shift_p
if shift_n > shift_p
  let gate_shift_mv = shift_n
end
print idd_ua vds_tail_n_mv vsd_tail_p_mv vcm_mv vgn_mv gate_shift_mv
.endc
.end
