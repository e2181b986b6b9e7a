* electrode: gain and input noise of the amplifier behind an electrode
*
* Each input is driven through an electrode of 1 MOhm at 1 kHz, 10 kOhm in
* series with 160 pF and 1 GOhm in parallel, from an ideal differential
* source. gain_db is the gain from the source at 1 kHz, and irn_uvrms the
* noise from 1 Hz to 10 kHz referred to the source, the electrodes' thermal
* noise included. zin_p_mohm and zin_n_mohm are the impedances of the pins at
* 1 kHz under this drive. The electrode capacitance is then swept to 320, 80
* and 40 pF (0.5, 2 and 4 MOhm at 1 kHz) for the datasheet's gain table.

* The gate nodes of lna have only teraohm DC paths.
.option gmin=1e-15

.param c_electrode = 160p

Vdd   vdd   0 {vdd}
Ibias ibias 0 100n
Vrst  rst   0 0
Vid   vid   0 dc 0 ac 1
Esp   sp    0 vid 0 0.5
Esn   sn    0 vid 0 -0.5

* electrodes, each pin's current sensed by a 0 V source
Rsp   sp    ep    10k
Rlp   ep    ip    1g
Cep   ep    ip    {c_electrode}
Vip   ip    inp   0
Rsn   sn    en    10k
Rln   en    in    1g
Cen   en    in    {c_electrode}
Vin   in    inn   0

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
ac lin 1 1k 1k
let gain_db = db(v(outp) - v(outn))
let zin_p_mohm = mag(v(inp)/i(vip))/1e6
let zin_n_mohm = mag(v(inn)/i(vin))/1e6
print gain_db zin_p_mohm zin_n_mohm

noise v(outp, outn) vid dec 50 1 10k
setplot previous
let band = integ(inoise_spectrum^2)
let irn_uvrms = sqrt(band[length(band) - 1])*1e6
print irn_uvrms

* gain table
alterparam c_electrode = 320p
reset
ac lin 1 1k 1k
let gain_05meg_db = db(v(outp) - v(outn))
print gain_05meg_db
alterparam c_electrode = 80p
reset
ac lin 1 1k 1k
let gain_2meg_db = db(v(outp) - v(outn))
print gain_2meg_db
alterparam c_electrode = 40p
reset
ac lin 1 1k 1k
let gain_4meg_db = db(v(outp) - v(outn))
print gain_4meg_db
.endc
.end
