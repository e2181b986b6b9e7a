* swing: output common mode of the OTA under the LFP swing
*
* The OTA sits in the amplifier's network with a 5 mVpp differential tone at
* 10 Hz on its inputs, which swings each output by 125 mV. The output
* common-mode loop must hold the common mode, because a shift under the swing
* moves the NMOS gates with it through their DC path. The 1e14 ohm paths keep the
* gates from following within the run, so the shift is the loop's own.

.param cunit = 74.6f
.param amp   = 2.5m
.param fin   = 10

* A 1e12 H inductor across each DC path gives the op bench's operating point,
* which ngspice does not find through 1e14 ohm alone at ss 0 C, 1.08 V.
.option gmin=1e-15

Vdd   vdd   0 {vdd}
Ibias ibias 0 100n
Xdut  gn_p gn_n gp_p gp_n outp outn vbp vgn ibias vdd 0 lna_ota

Vinp  inp 0 dc 0 sin(0 {amp/2} {fin})
Vinn  inn 0 dc 0 sin(0 {-amp/2} {fin})
Cinnp gn_p inp {100*cunit}
Cinnn gn_n inn {100*cunit}
Cinpp gp_p inp {100*cunit}
Cinpn gp_n inn {100*cunit}
Cfnp  gn_p outn {cunit}
Cfnn  gn_n outp {cunit}
Cfpp  gp_p outn {cunit}
Cfpn  gp_n outp {cunit}
Rnp   gn_p outn 1e14
Lnp   gn_p outn 1e12
Rnn   gn_n outp 1e14
Lnn   gn_n outp 1e12
Rpp   gp_p vbp 1e14
Lpp   gp_p vbp 1e12
Rpn   gp_n vbp 1e14
Lpn   gp_n vbp 1e12
Clp   outp 0 1p
Cln   outn 0 1p

.control
set num_threads=1
op
let vcm0 = (v(outp) + v(outn))/2
tran 20u 300m 0 50u
let vd  = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
meas tran vd_pp pp vd from=200m to=300m
meas tran vcm_avg avg vcm from=200m to=300m
meas tran vcm_ripple pp vcm from=200m to=300m
let swing_mv = vd_pp/4*1e3
let cm_shift_mv = (vcm_avg - op1.vcm0)*1e3
let cm_ripple_mv = vcm_ripple*1e3
print swing_mv cm_shift_mv cm_ripple_mv
fourier 10 vd
.endc
.end
