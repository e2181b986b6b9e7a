* ----------------------------------------------------------------------------
* lna_reference.spice        behavioural amplifier for the bench tests
* ----------------------------------------------------------------------------
*
* Ideal sources and passives with the pins of lna. Only rnoise is noisy. The
* tests rewrite the .param lines to plant faults.
*
* The benches short every pseudo-resistor stage for the operating point by
* the hierarchical names of the amplifier, so the reference carries those
* nets. Each stage is a 1 TOhm resistor, which the shorts' 0.25 mV drives with
* 0.25 fA, and every string ends on an output or on vbp, which are stiff.

* ---- response --------------------------------------------------------------------

.param gain        = 100
.param f_hp        = 0.5
.param f_lp        = 10e3
.param cubic       = -0.32
.param r_noise     = 100e3

* ---- rejection -------------------------------------------------------------------

.param cm_gain     = 0.01
.param f_cm        = 1e3
.param supply_gain = 1e-4
.param cm_loss     = 0.5
.param c_in        = 15e-12

* ---- supply and reset ------------------------------------------------------------

.param supply      = 5.6e-6
.param v_out       = 0.72
.param rst_high    = 1
.param v_rst       = 1.2
.param reset_loss  = 1e-3
.param tau_reset   = 50e-6
.param tau_idle    = 10
.param tau_clear   = 0.7e-3
.param r_unit      = 1e6

* ---- operating point -------------------------------------------------------------

.param v_offset    = 0
.param v_gn        = 0.71
.param v_bp        = 0.55
.param v_tail_n    = 0.16
.param v_tail_p    = 0.17
.param r_stage     = 1e12

* ---- stages of the pseudo-resistors ----------------------------------------------

* four stages on each side, inner nodes na1 to na3 and nb1 to nb3
.subckt pr_four a_end a_far b_end b_far
ra0      a_end   na1      {r_stage}  noisy=0
ra1      na1     na2      {r_stage}  noisy=0
ra2      na2     na3      {r_stage}  noisy=0
ra3      na3     a_far    {r_stage}  noisy=0
rb0      b_end   nb1      {r_stage}  noisy=0
rb1      nb1     nb2      {r_stage}  noisy=0
rb2      nb2     nb3      {r_stage}  noisy=0
rb3      nb3     b_far    {r_stage}  noisy=0
.ends pr_four

* two stages on each side, inner nodes na1 and nb1
.subckt pr_two a_end a_far b_end b_far
ra0      a_end   na1      {r_stage}  noisy=0
ra1      na1     a_far    {r_stage}  noisy=0
rb0      b_end   nb1      {r_stage}  noisy=0
rb1      nb1     b_far    {r_stage}  noisy=0
.ends pr_two

* tail nodes of the OTA
.subckt ota_tails vdd vss
vtn      tail_n  vss      {v_tail_n}
vtp      vdd     tail_p   {v_tail_p}
.ends ota_tails

.subckt lna inp inn outp outn rst ibias vdd vss

* supply and bias
* The bench's 100 nA reference flows from vdd through rbias, so it adds to idd.
isupply  vdd     vss      {supply}
rbias    vdd     ibias    1e6       noisy=0

* input, common-mode conversion and supply coupling
cinp     inp     vss      {c_in}
cinn     inn     vss      {c_in}
ediff    vd      vss      inp      inn      1
rnoise   vd      vdn      {r_noise}
bcm      cmi     vss      v = (v(inp, vss) + v(inn, vss))/2
ccm      cmi     cmh      {1/(6.283185307179586*f_cm*r_unit)}
rcm      cmh     vss      {r_unit}  noisy=0
bsum     sum     vss      v = v(vdn, vss) + cm_gain*v(cmh, vss) + supply_gain*v(vdd, vss)

* band-pass, cleared with tau_clear while the reset is asserted
chp      sum     hp       {1/(6.283185307179586*f_hp*r_unit)}
rhp      hp      vss      {r_unit}  noisy=0
bclr     hp      vss      i = v(hold, vss)*v(hp, vss)/(tau_clear*6.283185307179586*f_hp*r_unit)
bamp     amp     vss      v = gain*v(hp, vss)*v(ready, vss)*(1 - (1 - reset_loss)*v(hold, vss))*(1 - cm_loss*v(cms, vss))

* Input common mode held on the gates: through the same high-pass as the
* signal and cleared by the reset, it scales the gain by 1 - cm_loss v(cms).
ccms     cmi     cms      {1/(6.283185307179586*f_hp*r_unit)}
rcms     cms     vss      {r_unit}  noisy=0
bclrcm   cms     vss      i = v(hold, vss)*v(cms, vss)/(tau_clear*6.283185307179586*f_hp*r_unit)
rlp      amp     lp       {r_unit}  noisy=0
clp      lp      vss      {1/(6.283185307179586*f_lp*r_unit)}

* reset
* ready charges to 1 with tau_idle, or with tau_reset while the reset is
* asserted, and scales the gain. An asserted reset leaves reset_loss of it.
* rst_high = 0 turns the reset active low.
bhold    hold    vss      v = min(max(rst_high*v(rst, vss)/v_rst + (1 - rst_high)*(1 - v(rst, vss)/v_rst), 0), 1)
bready   vss     ready    i = (1 - v(ready, vss))*(1/tau_idle + v(hold, vss)/tau_reset)
cready   ready   vss      1

* cubic term, output offset and outputs
bod      od      vss      v = v(lp, vss) + cubic*v(lp, vss)*v(lp, vss)*v(lp, vss)
vocm     ocm     vss      {v_out}
bos      os      vss      v = v(od, vss) + v_offset
eop      outp    ocm      os       vss      0.5
eon      outn    ocm      os       vss      -0.5

* nets of the pseudo-resistors and the OTA's bias
x_pr_ng  gn_p    prm_p    gn_n     prm_n    pr_four
x_pr_no  prm_p   outn     prm_n    outp     pr_four
x_pr_p   gp_p    vbp      gp_n     vbp      pr_two
vvgn     vgn     vss      {v_gn}
vvbp     vbp     vss      {v_bp}
x_ota    vdd     vss      ota_tails

.ends lna
