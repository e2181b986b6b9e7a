* ota_ac: open-loop gain of the OTA and the phase margin of its three loops
*
* Xdut sits in the amplifier's network: each gate sees 100 units of input
* capacitance to AC ground and one unit back from the opposite output, and a
* 1e11 ohm path stands for its pseudo-resistor at DC. The differential loop is
* measured by double injection at the outputs, the two common-mode loops by
* their return ratio at an inner node (current injected, closed and with the
* loop's sensing gates held at AC ground). Xol is driven open-loop for the gain.
*
* The unwrapped phase of each loop is taken to start between -270 and 90
* degrees, so a loop of positive feedback at low frequency prints a negative
* margin.

.param cunit = 74.6f

* The default gmin left ngspice without an operating point at ss 0 C, 1.08 V.
.option gmin=1e-15

Vdd   vdd   0 {vdd}
Ibias ibias 0 100n
Xdut  gn_p gn_n gp_p gp_n outp outn vbp vgn ibias vdd 0 lna_ota

* ---- amplifier network -----------------------------------------------------------

Cinnp gn_p 0 {100*cunit}
Cinnn gn_n 0 {100*cunit}
Cinpp gp_p 0 {100*cunit}
Cinpn gp_n 0 {100*cunit}
Cfnp  gn_p fbn {cunit}
Cfnn  gn_n fbp {cunit}
Cfpp  gp_p fbn {cunit}
Cfpn  gp_n fbp {cunit}
Rnp   gn_p fbn 1
Rnn   gn_n fbp 1
Rpp   gp_p vbp 1
Rpn   gp_n vbp 1
Clp   fbp 0 1p
Cln   fbn 0 1p

* ---- injection --------------------------------------------------------------------

Vzp   fbp outp dc 0 ac 0
Vzn   fbn outn dc 0 ac 0
Izp   0 fbp dc 0 ac 0
Izn   0 fbn dc 0 ac 0
Is1   0 xdut.s_d  dc 0 ac 0
Is2   0 xdut.vcm2 dc 0 ac 0

* sensing gates of each common-mode loop, held at AC ground when the resistor is shorted
Rk1   xdut.o1p k1 1e15
Rk2   xdut.o1n k2 1e15
Ck1   k1 0 1
Ck2   k2 0 1
Rk3   outp k3 1e15
Rk4   outn k4 1e15
Ck3   k3 0 1
Ck4   k4 0 1

* ---- open loop ------------------------------------------------------------------------

Iol   ibo 0 100n
Xol   ol_np ol_nn ol_pp ol_pn op on vbo vgo ibo vdd 0 lna_ota
Vin   ind 0 dc 0 ac 0
Eip   ipd 0 ind 0 0.5
Ein   ind2 0 ind 0 -0.5
Cnp   ipd ol_np 1
Cpp   ipd ol_pp 1
Cnn   ind2 ol_nn 1
Cpn   ind2 ol_pn 1
Rolnp ol_np on 1
Rolnn ol_nn op 1
Rolpp ol_pp vbo 1
Rolpn ol_pn vbo 1
Clop  op 0 1p
Clon  on 0 1p

.control
set num_threads=1
op
alter @Rnp[resistance]=1e11
alter @Rnn[resistance]=1e11
alter @Rpp[resistance]=1e11
alter @Rpn[resistance]=1e11
alter @Rolnp[resistance]=1e11
alter @Rolnn[resistance]=1e11
alter @Rolpp[resistance]=1e11
alter @Rolpn[resistance]=1e11

* open-loop gain, input on both pairs
alter @Vin[acmag]=1
ac dec 20 1m 100meg
let a = v(op) - v(on)
let adb = db(a)
meas ac gain_db find adb at=1m
meas ac ugf_hz when adb=0 fall=last

* differential loop: voltage, then current injection
alter @Vin[acmag]=0
alter @Vzp[acmag]=0.5
alter @Vzn[acmag]=0.5
alter @Vzn[acphase]=180
ac dec 20 1m 100meg
let tv = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
alter @Vzp[acmag]=0
alter @Vzn[acmag]=0
alter @Izp[acmag]=0.5
alter @Izn[acmag]=0.5
alter @Izn[acphase]=180
ac dec 20 1m 100meg
let ia = i(Vzp) - i(Vzn)
let ti = ia/(1 - ia)
let t = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*(tph[0] gt 90)
meas ac fc_diff_hz when tdb=0 fall=last
meas ac ph_diff find tph when tdb=0 fall=last
let pm_diff_deg = 180 + ph_diff
print pm_diff_deg

* first-stage common mode, at the sense drains
alter @Izp[acmag]=0
alter @Izn[acmag]=0
alter @Is1[acmag]=1
ac dec 20 1m 100meg
let zcl = v(xdut.s_d)
alter @Rk1[resistance]=1m
alter @Rk2[resistance]=1m
ac dec 20 1m 100meg
let t = v(xdut.s_d)/ac4.zcl - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*(tph[0] gt 90)
meas ac fc_cm1_hz when tdb=0 fall=last
meas ac ph_cm1 find tph when tdb=0 fall=last
let pm_cm1_deg = 180 + ph_cm1
print pm_cm1_deg

* output common mode, at the load gates
alter @Rk1[resistance]=1e15
alter @Rk2[resistance]=1e15
alter @Is1[acmag]=0
alter @Is2[acmag]=1
ac dec 20 1m 100meg
let zcl = v(xdut.vcm2)
alter @Rk3[resistance]=1m
alter @Rk4[resistance]=1m
ac dec 20 1m 100meg
let t = v(xdut.vcm2)/ac6.zcl - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*(tph[0] gt 90)
meas ac fc_cm2_hz when tdb=0 fall=last
meas ac ph_cm2 find tph when tdb=0 fall=last
let pm_cm2_deg = 180 + ph_cm2
print pm_cm2_deg
.endc
.end
