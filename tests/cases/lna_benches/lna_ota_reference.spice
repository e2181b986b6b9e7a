* ----------------------------------------------------------------------------
* lna_ota_reference.spice    behavioural OTA for the bench tests
* ----------------------------------------------------------------------------
*
* Ideal sources and passives only, with the pins and probed inner nets of
* lna_ota. Every controlled source is linear and the two halves are equal, so
* each probed DC level is the value of its own source. The tests rewrite the
* .param lines to plant faults.

* ---- operating point ------------------------------------------------------------

.param offset      = 2e-3
.param supply      = 5e-6
.param v_tail_n    = 0.155
.param vsd_tail_p  = 0.16
.param v_first     = 0.69
.param v_out       = 0.77
.param v_bias_p    = 0.435
.param v_sense     = 0.6
.param v_load      = 0.5
.param v_tail2     = 0.15

* ---- differential path ----------------------------------------------------------

.param c_gate      = 0.54e-12
.param gm_n        = 5e-6
.param gm_p        = 5e-6
.param r_first     = 10e6
.param c_first     = 16e-12
.param gm_second   = 1e-3
.param r_out       = 100e3
.param c_out       = 10e-12

* ---- common-mode loops ----------------------------------------------------------

.param gm_sense    = 10e-6
.param r_sense     = 100e3
.param c_sense     = 20e-12
.param gm_return   = 5e-6
.param gm_out_cm   = 10e-6
.param r_load      = 1e6
.param c_load      = 300e-12
.param gm_load     = 100e-6

.subckt lna_ota gn_p gn_n gp_p gp_n outp outn vbp vgn ibias vdd vss

* supply, bias and tails
* The bench's 100 nA reference flows from vdd through rbias, so it adds to idd.
isupply  vdd     vss      {supply}
rbias    vdd     ibias    1e6
vtn      tn_ref  vss      {v_tail_n}
rtn      tn_ref  tail_n   100e3
vtp      vdd     tp_ref   {vsd_tail_p}
rtp      tp_ref  tail_p   100e3
vbias    bp_ref  vss      {v_bias_p}
rbp      bp_ref  vbp      10e3
vt2      t2_ref  vss      {v_tail2}
rt2      t2_ref  t2       100e3

* exported bias levels
vgn_ref  gn_ref  vss      {v_out}
rvgn     gn_ref  vgn      100e3

* input pairs
* The offset sits in series with gn_p, so the pair sees v(gn_p) + offset.
cgnp     gn_p    vss      {c_gate}
cgnn     gn_n    vss      {c_gate}
cgpp     gp_p    vss      {c_gate}
cgpn     gp_n    vss      {c_gate}
vos      gn_int  gn_p     {offset}
gnn      o1n     vss      gn_int  gn_n  {gm_n/2}
gnp      vss     o1p      gn_int  gn_n  {gm_n/2}
gpn      o1n     vss      gp_p    gp_n  {gm_p/2}
gpp      vss     o1p      gp_p    gp_n  {gm_p/2}

* first stage
vfirst   o1_ref  vss      {v_first}
r1p      o1p     o1_ref   {r_first}
r1n      o1n     o1_ref   {r_first}
c1p      o1p     vss      {c_first}
c1n      o1n     vss      {c_first}

* second stage
g2p      outp    vss      o1n     o1p   {gm_second/2}
g2n      outn    vss      o1p     o1n   {gm_second/2}
vout     out_ref vss      {v_out}
r2p      outp    out_ref  {r_out}
r2n      outn    out_ref  {r_out}
c2p      outp    vss      {c_out}
c2n      outn    vss      {c_out}

* first-stage common mode, sensed into s_d
gs1p     vss     s_d      o1p     o1_ref  {gm_sense/2}
gs1n     vss     s_d      o1n     o1_ref  {gm_sense/2}
vsense   sd_ref  vss      {v_sense}
rsd      s_d     sd_ref   {r_sense}
csd      s_d     vss      {c_sense}
gr1p     o1p     vss      s_d     sd_ref  {gm_return}
gr1n     o1n     vss      s_d     sd_ref  {gm_return}

* output common mode, sensed into vcm2
gs2p     vss     vcm2     outp    out_ref {gm_out_cm/2}
gs2n     vss     vcm2     outn    out_ref {gm_out_cm/2}
vload    v2_ref  vss      {v_load}
rv2      vcm2    v2_ref   {r_load}
cv2      vcm2    vss      {c_load}
gr2p     outp    vss      vcm2    v2_ref  {gm_load}
gr2n     outn    vss      vcm2    v2_ref  {gm_load}

.ends lna_ota
