* psrr: supply rejection of the amplifier at 50 Hz
*
* The figure is the differential gain over the vdd to differential gain.

* The gate nodes of lna have only teraohm DC paths. In some mismatch samples
* Newton iteration ends on a nan operating point unless every node has a path
* to ground, so rshunt gives each 1e-17 S, under 0.1 % of a pseudo-resistor
* stage at the corners this bench runs.
.option gmin=1e-15 rshunt=1e17

Vdd   vdd   0 dc {vdd} ac 0
Ibias ibias 0 100n
Vrst  rst   0 0
Vid   vid   0 dc 0 ac 0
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
