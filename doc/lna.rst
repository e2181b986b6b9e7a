=========================================
licmatch neural recording amplifier (lna)
=========================================

The amplifier is a fully differential capacitive-feedback stage at 1.2 V
with a midband gain of 100 around an OTA of its own, ``lna_ota``. Both the
OTA and the amplifier are transistor schematics. The OTA is laid out and
signed off on its extracted netlist with ``signoff/lna.toml``. The
amplifier's layout is not drawn yet, so every amplifier row stands in
``signoff/pending`` with its figure on the schematic.

1. OTA
======

The OTA has a current-reuse first stage and a second stage of two drivers on
a shared tail, with Miller compensation. Its DC levels come from replicas of
the input devices, so that both first-stage tails keep their headroom at every
corner and crossing (design review record, finding C1). Every current is
mirrored from the reference at ``ibias``. Every matched set is a licmatch
record under ``blocks/lna/records``, written by the sizing, and the schematic
``blocks/lna/lna_ota.sch`` instantiates their symbols. The schematic is
written by ``blocks/lna/schematic.py`` and netlisted by xschem in batch mode
with ``make schematics``.

1.1 Pins
--------

The pins are listed below in the order of the symbol and the subcircuit.

=========  =========  =====================================================
pin        direction  function
=========  =========  =====================================================
``gn_p``   input      NMOS gate of the positive input path (drain ``o1n``)
``gn_n``   input      NMOS gate of the negative input path (drain ``o1p``)
``gp_p``   input      PMOS gate of the positive input path
``gp_n``   input      PMOS gate of the negative input path
``outp``   output     differential output, driven from ``o1n``
``outn``   output     differential output, driven from ``o1p``
``vbp``    output     PMOS gate level for the plain pseudo-resistor elements
``ibias``  input      reference current, 100 nA sunk from the block
``vdd``    supply     1.2 V +-10 %
``vss``    supply     ground
=========  =========  =====================================================

The amplifier closes the loop from each output to the gates of the other
path: ``outn`` feeds ``gn_p`` and ``gp_p`` through one feedback unit each,
and ``outp`` feeds ``gn_n`` and ``gp_n``. At DC the pseudo-resistors tie the
NMOS gates to those outputs, and the plain elements hold the PMOS gates on
``vbp``.

1.2 Bias and DC levels
----------------------

The 100 nA at ``ibias`` flows out of a diode-connected sg13_hv_pmos. The
same mirror (``lna_bias_p``) feeds the 4 uA PMOS tail, 100 nA into the NMOS
bias diode at ``vbn`` and 100 nA into the NMOS gate replica. The NMOS mirror
(``lna_bias_n``) gives the fixed 3 uA of the NMOS tail, the 0.8 uA tail of
the second stage and 100 nA for the PMOS gate replica, and ``lna_cm2_tail``
gives the two 50 nA tails of the output common-mode sensing pairs.

The NMOS gate level ``vgn`` is a replica of the input NMOS at its current
density (sg13_hv_nmos 4/5 um at 100 nA, bulk on ``vss`` as the substrate ring
of the input pair gives). The replica's source sits on the drain of a
self-cascode bottom device (0.7/10 um, gate on ``vgn``), about 150 mV above
``vss``. The output common mode follows ``vgn``, so the NMOS gates sit one
input gate-source voltage, body effect included, above that drop, and the
NMOS tail gets the drop as its drain-source voltage. ``vbp`` is made the
same way below ``vdd`` from a replica of the input PMOS (10/2 um at 100 nA,
bulk on its source as the pair's body is on ``tail_p``) under a self-cascode
top device (4/10 um). The drop is at least 4 U_T and 100 mV at every corner
and crossing of table 1.6.

1.3 First stage and its common-mode loop
----------------------------------------

The NMOS pair (``lna_in_n``, 80/5 um a side) and the PMOS pair
(``lna_in_p``, 200/2 um a side, body on ``tail_p``) share their drains at
``o1n`` and ``o1p`` and carry 2 uA a side. The PMOS tail (4 uA) and 3 uA of
the NMOS tail are fixed mirrors of ``ibias``. The first-stage loop controls
the remaining 1 uA of the NMOS tail (``lna_tail_s``). Each first-stage
output drives a sense self-cascode (sg13_hv_nmos 4/1 um over 1/10 um), whose
drains join at ``s_d`` into a PMOS diode (``lna_cm1_mirror``) mirrored 1:1
into the slaved tail's diode at ``vcm1``. The first-stage common mode
therefore settles at the drivers' gate-source voltage plus a self-cascode
drop, 0.58 to 0.77 V over the corners and crossings, which keeps the
second-stage tail out of the triode region.

The loop's range covers a tail difference from -1 uA (slaved part off)
upwards. With 0.62 uA more or less drawn from the NMOS tail, which is the
difference that plain mirrors give at ss 0 C, the first-stage common mode
moves by -70 to +47 mV, the PMOS inputs keep 124 mV or more from their tail
and the second-stage tail 101 mV or more (bench ``cm_range``, table 1.6).

1.4 Second stage and its common-mode loop
-----------------------------------------

The drivers (``lna_drv``, sg13_hv_nmos 64/1 um a side in eight units) form a
differential pair on a 0.8 uA tail at ``t2``. They run at half the current
density of the sense devices, so the tail keeps about 150 mV. The driver on ``o1n`` drives
``outp`` and the one on ``o1p`` drives ``outn``, each with 120 MIM units of
Miller capacitance from its gate to its drain (``lna_cc_p``, ``lna_cc_n``,
about 9 pF). The loads (``lna_load``, sg13_lv_pmos 16/5 um a side) carry
their gate at ``vcm2``. Two lv NMOS pairs (``lna_cm2_a``, ``lna_cm2_b``,
long 0.15/10 um devices in moderate inversion, for a wide input range)
compare each output with ``vgn``, and the ``vgn``-side drains join in the
diode at ``vcm2`` that the loads mirror, so the output common mode follows
``vgn`` (7 mV above it at tt).

The shared tail limits how hard the drivers pull the outputs down. A class-A
second stage has a second DC state with the outputs at ``vss``, the NMOS
gates at ``vss`` through their DC path and the first stage at ``vdd``, which
ngspice finds from its default start. With the shared tail the loads lift the
outputs out of that state (design review record, finding D3).

1.5 Matched sets
----------------

The records of the OTA are listed below. Every MOS record has one dummy unit
at each end of every row and, for a map, dummy rows above and below.

===================  ============  ==========================  =======================
record               device        units                       function
===================  ============  ==========================  =======================
``lna_in_n``         sg13_hv_nmos  8 + 8 of 10/5 um            NMOS input pair
``lna_in_p``         sg13_hv_pmos  20 + 20 of 10/2 um          PMOS input pair
``lna_bias_p``       sg13_hv_pmos  2, 80, 2, 2 of 2.5/2 um     reference, PMOS tail
``lna_bias_n``       sg13_hv_nmos  2, 60, 16, 2 of 1/2 um      NMOS bias and tails
``lna_tail_s``       sg13_hv_nmos  2, 20 of 0.6/1 um           slaved NMOS tail
``lna_cm1_mirror``   sg13_hv_pmos  2, 2 of 2.5/2 um            first-stage loop mirror
``lna_drv``          sg13_hv_nmos  4 + 4 of 8/1 um             second-stage drivers
``lna_load``         sg13_lv_pmos  2, 16, 16 of 1/5 um         loads and their diode
``lna_cm2_a``, ``b`` sg13_lv_nmos  2 + 2 of 0.15/10 um each     output common-mode pairs
``lna_cm2_tail``     sg13_hv_nmos  2 + 2 of 0.5/2 um           their tails
``lna_cc_p``, ``n``  cap_cmim      120 of 7/7 um each          Miller capacitors
===================  ============  ==========================  =======================

The sense self-cascodes, the two replicas and the diode at ``vcmd`` are lone
kit devices in the schematic.

1.6 Figures
-----------

The figures are listed below for the three corners of the specification and
the crossings of ``signoff/lna_crossings.toml``, on the schematic. They were
printed by ``signoff sim signoff/lna.toml BENCH --corner NAME --schematic``
(and ``signoff/lna_crossings.toml`` for the crossings), with ``--samples 40``
for the offset. The passives crossings equal their transistor corners in the
DC figures, because the OTA holds no resistor and its DC levels do not depend
on the MIM capacitance.

======================  ======  ======  ======  ======  ======  ======  ======  ======  =========
figure                  tt      ss hot  ff cold ss 0 C  ss 0 C  ff 85 C ss hot  ff cold limit
                                1.08 V  1.32 V  1.08 V  1.32 V  1.08 V  bcs     wcs
======================  ======  ======  ======  ======  ======  ======  ======  ======  =========
supply current (uA)     5.49    5.48    5.49    5.49    5.49    5.49    5.48    5.49    6 or less
NMOS tail (mV)          156     169     150     152     153     166     169     150     100 or more
PMOS tail (mV)          159     184     149     146     150     183     184     149     100 or more
first-stage CM (mV)     692     681     665     769     768     580     681     665
output CM (mV)          774     778     742     840     841     680     778     742
vbp (mV)                435     330     579     240     476     430     330     579
open-loop gain (dB)     100.8   97.1    101.6   96.6    101.6   99.5    97.1    101.6   75 or more
differential loop (kHz) 12.7    9.8     15.4    12.3    12.4    12.2    11.9    12.6
its margin (deg)        85.8    85.8    85.8    86.0    85.9    85.7    85.7    85.9    60 or more
first-stage loop (kHz)  863     751     930     887     889     782     761     917
its margin (deg)        74.9    75.0    74.4    76.2    76.0    73.5    74.7    74.8    60 or more
output CM loop (kHz)    64      49      77      61      63      60      58      66
its margin (deg)        99.7    101.8   97.1    102.0   102.0   97.3    98.1    101.2   60 or more
offset, 3 sigma (mV)    1.62    1.61    1.63    1.64    1.64    1.61    1.61    1.63    6 or less
offset, sigma (mV)      0.53    0.53    0.53    0.53    0.53    0.53    0.53    0.53    0.30 or more
PMOS input, -0.62 uA    307     167     467     124     361     272     167     467     100 or more
second tail, +0.62 uA   106     114     101     109     108     108     114     101     100 or more
======================  ======  ======  ======  ======  ======  ======  ======  ======  =========

The last two lines are the PMOS inputs' source-drain voltage and the
second-stage tail's drain-source voltage, in mV, with the tails 0.62 uA apart
(bench ``cm_range``).

The unity-gain frequency of the open-loop gain is 8.9 to 11.8 MHz. It lies
above the 1.4 MHz that the first-stage transconductance over the Miller
capacitance gives, because the right-half-plane zero of the Miller
capacitors (near 200 kHz) flattens the gain before it crosses 0 dB. The
differential loop crosses at 9.8 to 15.4 kHz, far below that zero, so it
keeps 85 degrees.

The offset is referred to the NMOS gates, because at DC the pseudo-resistors
close the loop through the NMOS gates alone while the PMOS gates sit on
``vbp``. The sizing's Pelgrom estimate on that basis is 1.82 mV at tt
(``build/venv/bin/python blocks/lna/sizing.py``), against 1.62 mV from the 40
samples. ``tests/test_lna_ota.py`` runs the same 40 samples and requires the
ratio to lie between 0.7 and 1.4, which a factor of 2 either way misses.

1.7 Benches
-----------

Each bench is a plain ngspice deck in ``blocks/lna/benches`` and prints its
figures as ``name = value``. The benches are listed below.

=============  =============================================================================
bench          drive and figures
=============  =============================================================================
``ota_op``     OTA in DC unity feedback: ``idd_ua``, ``vds_tail_n_mv``, ``vsd_tail_p_mv``,
               ``vcm1_mv``, ``vcm_mv``, ``vbp_mv``
``offset``     the same, over mismatch samples: ``vos_mv`` = 1000 (v(outp) - v(outn))
``ota_ac``     ``gain_db`` at 1 mHz and ``ugf_hz`` of an open-loop copy; the differential
               loop in the amplifier's network by double injection at the outputs
               (``fc_diff_hz``, ``pm_diff_deg``); each common-mode loop by its return ratio
               at an inner node, ``s_d`` and ``vcm2`` (``fc_cm1_hz``, ``pm_cm1_deg``,
               ``fc_cm2_hz``, ``pm_cm2_deg``)
``cm_range``   three OTAs with 0, +0.62 and -0.62 uA drawn from the NMOS tail node:
               common-mode shifts, tails, ``pin_less_mv`` and ``t2_more_mv``
=============  =============================================================================

In ``ota_ac`` each gate sees 100 units of input capacitance to AC ground and
one unit back from the opposite output, with 1 pF on each output and a 1e11
ohm DC path in place of each pseudo-resistor. A return ratio is taken as
Z_open / Z_closed - 1 at the injection node, where Z_open is measured with
the loop's sensing gates held at AC ground through 1 F. The deck sets gmin to
1e-15, because the default left ngspice without an operating point at ss 0 C
and 1.08 V.

``tests/test_lna_benches.py`` runs every deck on a behavioural OTA with a
planted offset, a known two-pole response and two common-mode loops of known
gain, whose figures the test works out from their formulas. Every figure is
printed within 1 % of its hand value, and a swapped sign, a factor of 2, a
moved pole, a loop of positive feedback and a garbled or missing ngspice
output each show.

1.8 Layout
----------

The OTA's layout ``lna_ota`` is written by ``blocks/lna/layout.py`` with
klayout.db and built by ``make layouts``. It places the GDS cells of the
thirteen records as instances and draws each lone device of the schematic as
a one-letter record of the project's own MOS rows, without a ring and with a
body tap at each row end. No kit cell or PCell is used. Every matched set
keeps its own guard ring, and every cell ties its substrate or well inside
itself. The cell is 274.3 um wide and 455.2 um high (``lna_ota.area_um2`` of
124,860 um2 in ``signoff run signoff/lna.toml``).

The floorplan is shown in figure 1.1. The cells stand in eleven rows that
are centred on one vertical axis. A record that holds both halves of the OTA
(the input pairs, the drivers, the loads and the bias mirrors) sits on the
axis, and its spines are ordered so that the pins of one letter are the
mirror images of the other letter's pins. The two Miller arrays, the two
output common-mode pairs and the two sense self-cascodes sit either side of
the axis, the right one drawn as the mirror image of the left one. Only the
two replica stacks beside ``lna_bias_n`` differ from side to side, and they
carry no differential net.

.. figure:: figures/lna_ota_floorplan.svg

   Figure 1.1: floorplan of ``lna_ota``, from the bottom row up: Miller
   arrays, loads, output common-mode diode, output common-mode pairs and
   their tails, drivers and sense self-cascodes, slaved tail, first-stage
   loop mirror, NMOS bias, PMOS bias, NMOS input pair and PMOS input pair.
   Cells marked (m) are mirror images. Written by
   ``blocks/lna/layout.py`` with ``make layouts``.

Wires between the cells run in a channel under and over every row. A pin
leaves its cell on a Metal3 stub to a Metal4 track of its net in the
channel, and a net that is needed in more than one channel or at the cell
edge runs on a Metal3 trunk beside the rows. The routing of each net class
is listed below.

=====================  ==================  ============================================================
net class              nets                routing between the cells
=====================  ==================  ============================================================
NMOS input gates       ``gn_p``, ``gn_n``  Metal4 track over ``lna_in_n`` to a Metal3 riser 2 um beside
                                           ``lna_in_p``, up to the top edge, one on each side
PMOS input gates       ``gp_p``, ``gp_n``  Metal3, straight up from ``lna_in_p`` to the top edge
first-stage outputs    ``o1n``, ``o1p``    Metal3 and Metal4 to a Metal3 trunk on the net's own side;
                                           TopMetal2 down to Metal4 at the Miller arrays
outputs                ``outp``, ``outn``  as the first-stage outputs, one trunk further out
supplies               ``vdd``, ``vss``    ring corners through Via1 and Via2 to Metal3, Metal4 tracks,
                                           a Metal3 trunk on each side
bias and loop nets     the others          Metal3 and Metal4, a Metal3 trunk on each side where needed
=====================  ==================  ============================================================

Inside the cells the devices are wired on Metal1, the straps run on Metal2
and the spines on Metal3, and the Miller arrays use Metal4, Metal5,
TopMetal1 and TopMetal2. The trunks are 0.6 um apart, from 129.8 um off the
axis outwards in this order: ``o1n`` and ``o1p``, ``outp`` and ``outn``, then
``ibias``, ``s_d``, ``t2``, ``tail_n``, ``tail_p``, ``vbn``, ``vbp``,
``vcm2``, ``vdd``, ``vgn`` and ``vss`` on both sides. Both nets of a pair
share one track row in a channel, one on each side of the axis, and two
free track rows separate the rising stubs of a channel from the falling ones.
``lna_load``
has its ``vdd`` spine beside its ``outp`` spine, so its ``vdd`` is taken from
both lower corners of its ring instead of from the spine. The pins are
labelled on Metal3 (``Metal3.pin``) at the top edge of the cell.

``layout.py`` refuses a floorplan that breaks its rules. For each of the four
pairs the top-level wires of one net must be the mirror image of the other's,
every wire of another net that crosses a pair net on the next metal layer or
runs within 1 um of it on the same layer must have its mirror image at the
partner net, and no wire of ``vdd``, ``vss``, ``outp`` or ``outn`` may overlap
a gate net's wire, come within 1 um of it on its layer, or enter an input
pair's ring. Each pair net runs the same top-level length as its partner:
116.8 um for ``gn_p`` and ``gn_n``, 3.0 um for ``gp_p`` and ``gp_n``,
807.1 um for ``o1n`` and ``o1p`` and 736.0 um for ``outp`` and ``outn``
(printed by ``make layouts``).

Inside a matched record the straps of the two letters lie in a fixed order
below and above each row, and every other row trades them, so each letter's
straps sit next to the devices equally often. The strap farthest from a row
carries the shared source or body, because it faces the gate straps of the
next row across the gap (design review record, case L1). The wiring capacitance of the
pair nets after extraction is listed below, as printed by
``build/venv/bin/python blocks/lna/wiring.py
build/signoff/lna/netlists/lna_ota.spice --pairs gn_p:gn_n gp_p:gp_n o1n:o1p
outp:outn`` on the netlist of ``signoff run signoff/lna.toml``. The whole
cell holds 4260 fF of wiring capacitance (``lna_ota.wiring_fF``). The
totals include the coupling between the two nets of a pair.

===================  ==========  ==========  ==============  =============
pair                 first (fF)  second (fF) difference (%)  coupling (fF)
===================  ==========  ==========  ==============  =============
``gn_p``, ``gn_n``   98.2        91.4        +7.2            20.9
``gp_p``, ``gp_n``   99.1        98.2        +0.9            13.5
``o1n``, ``o1p``     510.1       508.9       +0.2            34.4
``outp``, ``outn``   736.9       728.2       +1.2            51.1
===================  ==========  ==========  ==============  =============

The remaining differences come from inside the records, where the straps and
spines of the two letters still have different neighbours. Most of the
``gn`` difference is ``gn_p`` to ``tail_n`` (12.7 fF against 3.6 fF), which
moves with the input common mode, and the ``out`` difference is the
``lna_load`` spines (design review record, case L2). No gate net differs
from its partner by more than 0.5 fF in its coupling to a drain
(``build/venv/bin/python blocks/lna/studies/ota_wiring/coupling.py
build/signoff/lna/netlists/lna_ota.spice``). The top-level wiring adds the
same capacitance to both nets of a pair.

With the extracted OTA in the amplifier's ``cm`` deck and no mismatch, the
CMRR at 50 Hz is 86.2 dB at tt, and 63.8 dB with the first layout, where a
gate strap of ``lna_in_n`` faced the other letter's drain strap
(``blocks/lna/studies/ota_wiring/cm_extracted.py`` on the schematic run of
``signoff sim signoff/lna.toml cm --corner tt --schematic --samples 0``).
The amplifier's rows are judged on its schematic until its layout exists.

1.9 Figures after extraction
----------------------------

Every OTA row of ``signoff/lna.toml`` is met on the netlist that Magic
extracts from the layout with wire resistance and capacitance
(``parasitics = "rc"``) at the three corners, and the offset rows over the
40 mismatch samples at tt (``signoff run signoff/lna.toml``). The figures on
the schematic (sch) and on the extracted netlist (ext) are listed below, as
printed by ``build/venv/bin/python blocks/lna/ota_table.py``, which runs
``signoff sim signoff/lna.toml BENCH --corner NAME`` with and without
``--schematic`` for each bench, and with ``--samples 40`` for the offset.

=======================  ========  ========  ==============  ==============  ================  ================
figure                   tt sch    tt ext    ss_hot_low sch  ss_hot_low ext  ff_cold_high sch  ff_cold_high ext
=======================  ========  ========  ==============  ==============  ================  ================
ota_op.idd_ua            5.49      5.49      5.48            5.48            5.49              5.49
ota_op.vds_tail_n_mv     155.8     156.3     169.4           169.9           149.8             150.3
ota_op.vsd_tail_p_mv     159.5     159.8     184.4           184.7           149.3             149.6
ota_op.vcm1_mv           691.8     692.1     681.2           681.5           665.3             665.6
ota_op.vcm_mv            773.7     774.2     777.5           778.0           742.4             743.0
ota_op.vbp_mv            435.5     435.1     329.6           329.2           579.2             578.9
ota_ac.gain_db           100.8     100.8     97.09           97.03           101.6             101.6
ota_ac.ugf_hz            1.07e+07  5.49e+06  8.92e+06        4.63e+06        1.18e+07          6e+06
ota_ac.fc_diff_hz        12718.0   12514.0   9770.7          9619.6          15405.0           15156.0
ota_ac.ph_diff           -94.19    -94.65    -94.16          -94.58          -94.20            -94.71
ota_ac.pm_diff_deg       85.81     85.35     85.84           85.42           85.80             85.29
ota_ac.fc_cm1_hz         8.63e+05  4.72e+05  7.51e+05        4.08e+05        9.3e+05           5.1e+05
ota_ac.ph_cm1            -105.1    -105.5    -105.0          -105.9          -105.6            -105.7
ota_ac.pm_cm1_deg        74.92     74.55     75.03           74.08           74.43             74.26
ota_ac.fc_cm2_hz         63722.0   59152.0   49302.0         46073.0         76720.0           70484.0
ota_ac.ph_cm2            -80.34    -82.87    -78.22          -80.57          -82.94            -85.56
ota_ac.pm_cm2_deg        99.66     97.13     101.8           99.43           97.06             94.44
cm_range.dcm1_more_mv    -59.93    -60.05    -69.47          -69.60          -55.71            -55.82
cm_range.dcm1_less_mv    41.55     41.64     47.19           47.27           38.85             38.93
cm_range.tail_n_more_mv  157.6     158.0     171.9           172.4           151.3             151.7
cm_range.tail_n_less_mv  155.2     155.7     168.6           169.2           149.2             149.7
cm_range.tail_p_more_mv  159.5     159.8     184.4           184.8           149.3             149.6
cm_range.tail_p_less_mv  159.4     159.8     184.2           184.6           149.3             149.6
cm_range.pin_less_mv     307.2     306.5     167.4           166.7           466.6             465.9
cm_range.t2_more_mv      106.1     106.3     113.7           113.8           101.1             101.3
offset.vos_3sigma_mv     1.62      1.83      -               -               -                 -
offset.vos_sigma_mv      0.53      0.632     -               -               -                 -
=======================  ========  ========  ==============  ==============  ================  ================

The DC figures move by less than 1 mV and the open-loop gain by less than
0.1 dB. The differential loop of the amplifier crosses about 1.6 % lower and
keeps 85.3 degrees or more. The unity-gain frequency of the open-loop copy falls
from 8.9 to 11.8 MHz to 4.6 to 6.0 MHz and the first-stage common-mode loop
crosses at about half its schematic frequency, because the first-stage
outputs and the outputs carry about 510 fF and 730 fF of wiring each
(section 1.8). Both loops keep their margins, the first-stage loop at 74.1
degrees or more and the output loop at 94.4 degrees or more. Lumping 520 fF
and 720 fF (the figures of the first layout) to ground on the schematic at
tt gives 5.07 MHz and 496 kHz, against 5.49 MHz and 472 kHz from the
extracted netlist
(``build/venv/bin/python blocks/lna/studies/ota_wiring/study.py``), so the
shift is the wiring capacitance and not a change of the circuit.

The offset samples on the extracted netlist give 1.83 mV at 3 sigma against
1.62 mV on the schematic. The extracted netlist lists its devices in another
order, so the fixed seeds fall on other devices. Both spreads lie above the
row's 0.30 mV.

2. Amplifier
============

The amplifier holds the OTA, two capacitive paths of equal ratio (one to
each input pair), the DC paths of the gate nodes and a power-on reset. Each
path is a pair of 11 x 11 MIM maps of 7 um units, 100 input units around one
feedback unit (``lna_cap_np``, ``lna_cap_nn``, ``lna_cap_pp``,
``lna_cap_pn``). The schematic ``blocks/lna/lna.sch`` instantiates the
symbols of the OTA and of the records, with the reset devices drawn from the
kit's thick-oxide symbols, and holds no ideal element. It is written by
``blocks/lna/schematic.py`` and netlisted with ``make schematics``.

The rows of this section hold on the schematic only. With the drawn
pseudo-resistor cells (``lna_pr_no``, ``lna_pr_ng``, ``lna_pr_p``) taken from
Magic's R/C extraction, the amplifier drifts off after its reset and loses its
gain within a second at tt: the unequal wiring capacitance of ``lna_pr_ng``
and ``lna_pr_p`` leaves unequal charge on the gate nodes at the release. The
layout of these cells is mended with the amplifier's layout.

2.1 Pins
--------

The pins are listed below in the order of the symbol.

=========  =========  =====================================================
pin        direction  function
=========  =========  =====================================================
``inp``    input      electrode input, AC-coupled through 7.5 pF to each pair
                      (10.7 MOhm at 1 kHz, section 2.7)
``inn``    input      electrode input, AC-coupled through 7.5 pF to each pair
``outp``   output     differential output, common mode near the NMOS gate
                      replica (0.68 to 0.84 V over the corners and crossings)
``outn``   output     differential output
``rst``    input      reset, active high; held high for 300 ms after power-up
                      and for 5 ms after a stimulation artifact
``ibias``  input      reference current, 100 nA sunk from the block
``vdd``    supply     1.2 V +-10 %
``vss``    supply     ground
=========  =========  =====================================================

2.2 DC paths of the gate nodes
------------------------------

Each NMOS gate node (``gn_p``, ``gn_n``) reaches the opposite output through
a plain element of eight series sg13_hv_pmos stages of 0.3/10 um, drawn as
two cells of four stages in wells of their own. The output half
(``lna_pr_no``) has its gates and its well on the output, the gate half
(``lna_pr_ng``) its gates and its well on ``vgn``, the OTA's replica of the
NMOS gate level, which the gate node follows within the bound of section 2.4.
Each half is therefore referred to its own outer end, and the element's
current is odd in its voltage under the output swing, so a 5 mVpp tone at
10 Hz (125 mV a side) does not rectify into a gate shift (design review
record, finding C2). No gate bias is drawn from a replica current: the plain
stack holds the high-pass row at every corner and crossing, 0.37 Hz at the
fast and hot crossing at most (table 2.2). Each PMOS gate node reaches
``vbp`` through a plain element of two stages (``lna_pr_p``) whose gates and
well are on ``vbp``.

Every diffusion on a gate node sits in a well on the net that holds the node
(``vgn`` for the NMOS gates, ``vbp`` for the PMOS gates), and the OTA's
thick-oxide gates draw no current in the kit's models. Every DC current at a
gate node therefore flows through its element or through a junction into
that well, and the gate settles between the output and ``vgn``. The ``op``
bench prints this bound, the larger of ``|out - vgn|`` on the two sides (the
output common-mode loop's own offset). The shift under the swing is the
pseudo-resistor study's (amplifier sizing, section 6). The test
``tests/test_lna_schematic.py`` holds the well rule on the netlist.

The kit's ``cap_cmim`` model has no leakage, so dielectric leakage of the
input arrays, which would flow straight into the gate nodes, does not enter
the gate-shift figures. They hold for a leakage well under the femtoamperes
that the elements carry.

2.3 Reset
---------

While ``rst`` is high every element gate net (``gpo_p``, ``gpo_n``, ``gpg``,
``gpr``) is pulled to ``vss`` by a thick-oxide NMOS, so every stage conducts
(about 5 MOhm) and each element is tens of MOhm. After the artifacts and
common-mode steps of section 2.6 each gate node is back near its output within
a millisecond and a 5 ms pulse recovers the amplifier. From gate nodes near
``vss``, as after a start without the power-on reset, they charge at a limited
rate, so a 1 ms pulse leaves the amplifier without gain at tt and a 5 ms pulse
fails at fs, 1.08 V, 0 C. The PMOS gates are tied to ``vbp`` by a 20/0.5 um
PMOS with its well on ``vbp`` and a 1/0.45 um NMOS in an isolated p-well on
``vbp``. The NMOS is needed because ``vbp`` falls to 0.24 V at ss 0 C and
1.08 V, where the PMOS (and the PMOS-path elements) are off with their gates
at ``vss``. The outputs are shorted to each other by a 4/0.45 um thick-oxide
transmission gate (NMOS on ``rst``, PMOS on ``rstb``). Both switch kinds are
needed, because neither conducts well near the output common mode at the slow
corners (a 2/0.45 um gate is 0.3 to 37 MOhm at 0.72 V, and a few kOhm near
either rail).

In operation the output half's gates follow the output through a 0.3/1 um
PMOS pass switch, and ``gpg`` and ``gpr`` sit on ``vgn`` and ``vbp``. No
reset device has a diffusion on a gate node outside the well that holds it,
and each NMOS pull-down leaks into the output, ``vgn`` or ``vbp`` through its
pass switch. The elements stay well above the 1 to 10 MOhm in which the OTA,
compensated for a feedback factor near 1/101, peaks by 6 to 30 dB in unity
feedback (design review record, finding F1). The output short also takes the
differential loop's gain away during the reset.

The reset must be held 300 ms from the supply ramp; the ``startup`` bench
then reads the 1 kHz gain within 0.01 dB of the ``ac`` gain at every corner
and crossing (table 2.2), and an output offset of 0.004 mV or less at tt and
ff_cold_high. Without a reset the gate nodes charge through femtoamperes and
the amplifier has no gain for hours (design review record, finding C3). After
a stimulation artifact a pulse of 5 ms restores the amplifier (section 2.6).

2.4 Operating point in the benches
----------------------------------

Newton iteration cannot resolve the inner nodes of the elements, whose
stages carry attoamperes at the cold corners. Every amplifier bench therefore
takes its operating point with a DC-only short across every stage of every
element (a 1e25 H inductor, open from 1 uHz up, with 0.25 mV in series so
that no stage sits at exactly zero drain-source voltage). The gate node then
sits 2 mV above its output in the operating point. A transient cannot step
such an inductor, so ``spike`` and ``lfp`` close a switch across each stage
for the operating point only, and ``startup`` opens the shorts for its
transient, which starts from 0 V. ``cm`` and ``psrr`` add 1e-17 S from every
node to ground, because a few mismatch samples otherwise end on a nan
operating point. ``lfp`` runs with a reltol of 1e-5: with the default the
small tone read 1.7 dB low at the cold crossings.

A transient at the default settings stopped with "timestep too small" at the
reset edges and at the input steps of ``recovery``. The kit's PSP models have
no voltage limiting, and ngspice stepped microseconds into an edge, so the
first Newton update put the element gates volts beyond the rails, the
elements' inner nodes ran to hundreds of volts and then to nan, and every
smaller retry started from that nan. The node that ngspice names is only the
first free node of the matrix (``ibias``). A 1 pF capacitor on ``ibias`` with
a reltol of 1e-4, an abstol of 1e-15 or another switch resistance passed some
edges and not others, because they only changed the step sequence. The deck
was traced by logging each Newton iterate of the PSP devices through a
pass-through library, outside the project. ``recovery`` therefore places
breakpoints every 150 ns for 30 us after each edge and every 750 ns for the
next 150 us, with a trtol of 0.5, and runs at every corner and crossing that
it was tried at.

``spike`` and ``recovery`` run at the default reltol. Both were compared
with the reltol of 1e-5 that ``lfp`` uses, by running the decks with only
that option changed, and the table below gives the largest differences.

=============  ===============================  ======================================
bench          corners                          largest difference at reltol 1e-5
=============  ===============================  ======================================
``spike``      tt, ss_hot_low, ff_cold_high     0.0004 dB (gain50_db, ff_cold_high)
``recovery``   tt, ss_hot_low, ff_cold_high,    0.0001 dB in the gains, 0.07 mV in the
               ss_cold_low                      offsets
=============  ===============================  ======================================

The default is kept for both, because the teraohm nodes do not drift
measurably within their 1.5 ms and 40 ms, and a tighter tolerance would cost
the extracted netlist more.

2.5 Figures
-----------

Every row of the specification and of the project is listed below on the
schematic, at the three corners of the specification (``signoff run
signoff/lna.toml``) and at the five crossings of
``signoff/lna_crossings.toml`` (``signoff sim signoff/lna_crossings.toml
BENCH --corner CROSSING --schematic`` for ``op``, ``ac``, ``noise``,
``lfp``, ``startup`` and ``gate_swing``). A dash marks a bench not run there.
The gate shift under the swing is the ``gate_swing`` command bench, which
solves the element on tables of its stage device at the corner (amplifier
sizing, section 6). The 40 mismatch samples at the three corners give a
CMRR of 72.3 dB or more at 50 Hz and 72.4 dB at 60 Hz, a PSRR of 95.5 dB or
more at 50 Hz (stretch rows, met) and the OTA offset of table 1.6.

Table 2.2. Amplifier on its schematic

========================  ========  ==========  ============  ===========  ============  ==========  ==============  ================
figure                    tt        ss_hot_low  ff_cold_high  ss_cold_low  ss_cold_high  ff_hot_low  ss_hot_low_bcs  ff_cold_high_wcs
========================  ========  ==========  ============  ===========  ============  ==========  ==============  ================
gain (dB)                 39.94     39.93       39.95         39.94        39.95         39.94       39.93           39.95
noise (uVrms)             3.69      4.47        3.40          3.54         3.53          5.31        4.66            3.33
current (uA)              5.49      5.48        5.49          5.49         5.49          5.49        5.48            5.49
high-pass (Hz)            0.0046    0.05        0.0016        7.1e-06      6.9e-06       0.37        0.061           0.0013
low-pass (kHz)            13.8      10.3        16.5          13.5         13.6          13.1        12.2            13.9
LFP 0.5 mVpp (dB)         39.97     39.95       39.96         39.96        39.96         39.95       39.95           39.98
LFP 5 mVpp (dB)           39.96     39.93       39.96         39.96        39.96         39.87       39.93           39.97
THD 5 mVpp (%)            0.056     0.12        0.00065       0.028        0.027         0.69        0.06            0.0041
NEF (stretch)             5.0       6.2         5.1           22.6         22.9          4.8         6.1             5.3
gate bound (mV)           6.7       5.8         7.6           5.8          6.6           7.1         5.8             7.6
gate under swing (mV)     3.0       4.0         5.3           2.3          2.9           3.3         4.0             5.3
spike 50 uVpp (dB)        40.00     40.02       39.99         -            -             -           -               -
spike 500 uVpp (dB)       39.99     40.01       39.99         -            -             -           -               -
NMOS tail (mV)            157       171         151           153          154           168         171             151
PMOS tail (mV)            159       184         149           146          150           182         184             149
start-up error (dB)       0.002     -           0.002         -0.009       0.002         0.005       0.003           0.002
========================  ========  ==========  ============  ===========  ============  ==========  ==============  ================

Every binding row holds at every corner and crossing on the schematic only;
with the drawn pseudo-resistor cells extracted the gain is lost after a reset
(section 2). The NEF stretch row is missed everywhere (4.8 to 6.2 at the
corners and the hot crossings). At the slow and cold crossings the high-pass
corner falls to 7 uHz, and the output noise from there up, which the
definition integrates, carries the teraohm paths' low-frequency noise, so NEF
reads 22.9. The NMOS gates follow the output common mode, which the output
common-mode loop moves by 2.6 to 8.5 mV under the full swing (design review
record, finding F2). With the element's own term of table 2.2 the gate then
sits at most about 14 mV from ``vgn`` under the swing, inside the 20 mV
budget. THD at the fast and hot crossing (0.69 %) moved between 0.16 % and
0.69 % with the integration settings (trapezoidal, reltol 1e-3 to 1e-5), so
its second digit is not a circuit figure. The ``lfp`` run at ss_hot_low takes
about 15 minutes at a reltol of 1e-5, the longest of the sign-off.

2.6 Recovery and common-mode steps
-----------------------------------

A stimulation artifact of 100 mV differential drives the outputs to the
rails, and each element then holds its gate node with femtoamperes in either
direction, so without a reset the amplifier has no gain for minutes to hours
(design review record, finding A1). A common-mode step reaches the NMOS gates
through the input arrays (about 94 mV per 100 mV) and returns only through
the teraohm elements, so it moves both first-stage tails. The ``recovery``
bench holds five amplifiers on one time axis: a 100 mV differential step and
common-mode steps of +200 and -200 mV, each followed by a 5 ms reset pulse,
and common-mode steps of +100 and -100 mV with no reset. The gain and the
differential output offset are read 10 ms after the release.

The figures are listed below at the three corners of the specification
(``signoff run signoff/lna.toml``) and at the slow and cold crossings
(``signoff sim signoff/lna_crossings.toml recovery --corner CROSSING
--schematic``). The rows of the project hold every gain in 39 to 41 dB and
every offset within 20 mV at the three corners.

Table 2.6. Gain (dB) and output offset (mV) 10 ms after the release

===================  ================  ================  ================  ================  ================
case                 tt                ss_hot_low        ff_cold_high      ss_cold_low       ss_cold_high
===================  ================  ================  ================  ================  ================
100 mV differential  39.945 / -0.009   39.927 / -0.006   39.949 / 0.097    39.938 / -0.023   39.927 / -0.122
+100 mV common       39.942 / 0.001    39.930 / -0.478   39.946 / -0.000   39.849 / -0.008   39.944 / -0.149
-100 mV common       39.943 / -0.131   39.627 / 0.006    39.949 / -0.010   38.913 / 0.100    39.947 / 0.158
+200 mV common       39.945 / 0.007    39.927 / -0.018   39.949 / 0.096    39.938 / 0.001    39.927 / -0.125
-200 mV common       39.945 / 0.008    39.927 / -0.014   39.949 / 0.098    39.938 / -0.034   39.927 / -0.118
===================  ================  ================  ================  ================  ================

Every case recovers with one 5 ms pulse, so the recovery time is 15 ms from
the start of the pulse to a gain within 0.02 dB of the ``ac`` gain and an
offset under 0.2 mV. The common-mode step range without a reset is +-100 mV
at the three corners and at ss_cold_high. At ss_cold_low (ss, 0 C, 1.08 V)
a -100 mV step takes the NMOS tail's headroom and the gain to 38.91 dB, a
miss of the gain row at a crossing; +100 mV holds there. A larger step, or
-100 mV at the slow, cold and low corner, needs a reset pulse. Without the
output short the 100 mV differential case ends with the outputs at the rails
(-1176 mV at tt), and without the NMOS on the PMOS gates it ends there at
ss_cold_low (1058 mV). The output short recovers every case at the two cold
crossings at 0.3/0.45 um and 1/0.45 um as well, so the drawn 4/0.45 um keeps a
margin for extraction and mismatch.

The pulse must be 1 ms or longer. After the 100 mV step a 0.5 ms pulse left
-50 mV at tt and 763 to 861 mV at the slow corners, a 1 ms pulse 2.5 mV or
less and a 2 ms pulse 0.03 mV or less (review runs at tt, ss_hot_low,
ss_cold_low and ff_hot_low). The outputs look settled long before the gate
nodes are, because the short holds them together, so a delay that releases
the reset on the outputs' difference would release it too early. An
on-chip delay should give 5 ms at its fast corner.

The reset stores the differential input present at the release. A 5 mVpp
LFP at 10 Hz released at its peak left -232 mV of output offset at tt and
-224 mV at ss_hot_low, about 93 times the input at the release, against
-0.13 mV without a reset. The offset decays with the high-pass time
constant (35 s at tt, hours at the cold corners), while the gain and THD
hold (39.96 dB, 0.14 %). The reading system must therefore release the reset
when the input is quiet, or accept that offset. The ``recovery`` bench
releases it on DC inputs.

2.7 Electrode load and input impedance
--------------------------------------

Each input pin drives an NMOS path and a PMOS path of 7.46 pF each, whose
far ends the loop holds near AC ground. The impedance of each pin at 1 kHz
under a differential drive is 10.7 MOhm at tt (14.9 pF), 9.76 MOhm at
ss_hot_low and 11.9 MOhm at ff_cold_high. An electrode forms a divider with
it. The ``electrode`` bench drives each input through 10 kOhm in series with
160 pF and 1 GOhm in parallel (1 MOhm at 1 kHz), and a row of the project
holds the gain in 39 to 41 dB at the three corners.

The gain and the noise behind the electrode are listed below
(``signoff sim signoff/lna_crossings.toml electrode --schematic``). The
noise is referred to the electrode source and holds the electrodes' thermal
noise.

Table 2.7a. Amplifier behind a 1 MOhm electrode

======================  ======  ==========  ============  ===========  ============  ==========  ==============  ================
figure                  tt      ss_hot_low  ff_cold_high  ss_cold_low  ss_cold_high  ff_hot_low  ss_hot_low_bcs  ff_cold_high_wcs
======================  ======  ==========  ============  ===========  ============  ==========  ==============  ================
gain (dB)               39.17   39.09       39.25         39.10        39.10         39.24       39.23           39.10
noise (uVrms)           6.56    7.45        6.19          6.27         6.27          8.05        7.57            6.15
pin impedance (MOhm)    10.7    9.76        11.9          9.75         9.74          11.9        11.9            9.74
======================  ======  ==========  ============  ===========  ============  ==========  ==============  ================

The gain against the electrode impedance at 1 kHz is listed below at tt.

Table 2.7b. Gain behind an electrode at tt

==================  =========  ========
electrode at 1 kHz  capacitor  gain
==================  =========  ========
0.5 MOhm            320 pF     39.55 dB
1 MOhm              160 pF     39.17 dB
2 MOhm              80 pF      38.47 dB
4 MOhm              40 pF      37.20 dB
==================  =========  ========

An electrode of 2 MOhm or more at 1 kHz takes the gain out of the 39 dB row.
The gain at 1 MOhm is 0.77 dB below the ``ac`` gain, which the divider of
160 pF and 14.9 pF gives (0.915, -0.77 dB). The noise rows of the
specification are held with an ideal source. Behind the electrode the noise
is 6.56 uVrms at tt, of which about 5.4 uVrms (hand calculation, 4kT times
the real part of each electrode's impedance over 1 Hz to 10 kHz) is the
thermal noise of the two electrodes, which the 1 GOhm across 160 pF puts
below a few hertz. At ss_hot_low the total is 7.45 uVrms.

3. Amplifier benches
====================

The closed-loop amplifier ``lna`` is signed off with the plain ngspice decks
in ``blocks/lna/benches`` listed below. Each bench holds the cell with the
pins ``inp inn outp outn rst ibias vdd vss``, 1 pF on each output, an ideal
100 nA source from ``ibias`` to ground and ``rst`` at ``vss`` except in
``startup``. The input is an ideal differential source around 0 V. Every deck
sets gmin to 1e-15, because the gate nodes of the amplifier have only
teraohm DC paths, takes its operating point as section 2.4 describes, and
runs one ngspice thread. ``op`` prints the supply current, both tails'
drain-source voltages, the output common mode, ``vgn`` and the gate-shift
bound of section 2.2, with a ``ddnwpsub`` diode of the drawn well area from
each pseudo-resistor well net to ``vss``.

3.1 Drive and figures
---------------------

The drive, the figures and the settling of each bench are listed below.

==============  ==================================  ===================================  ===========================
bench           drive                               figures                              settling and fit
==============  ==================================  ===================================  ===========================
``ac``          differential AC, 1 uHz to 10 MHz,   ``gain_db`` at 1 kHz, ``fhp_hz``,    none
                50 points a decade                  ``flp_khz``
``noise``       ``.noise`` at the differential      ``irn_uvrms`` (1 Hz to 10 kHz),      none
                output, the input source as         ``nef``, ``pef``
                input, and ``.op``
``spike``       biphasic spikes of 50 and 500 uVpp  ``gain50_db``, ``gain500_db``        from the operating point,
                (two halves of 0.5 ms, 10 us                                             0 to 1.5 ms, 2 us a step
                edges)
``lfp``         tones of 0.5 and 5 mVpp at 10 Hz    ``gain05_db``, ``gain5_db``,         1 s (10 cycles), then
                                                    ``thd5_pct`` (harmonics 2 to 9)      5 cycles, 100 us a step
``cm``          common-mode AC at 50 and 60 Hz      ``cmrr50_db``, ``cmrr60_db``         none
``psrr``        AC on ``vdd`` at 50 Hz              ``psrr50_db``                        none
``startup``     supply ramp of 100 us from 0 V      ``gain_db``, ``gain_error_db``,      305 ms from the ramp, then
                (uic), ``rst`` high to 300 ms, 1    ``offset_mv``                        5 cycles, 5 us a step
                mVpp tone at 1 kHz from 302 ms
``recovery``    five amplifiers: a 100 mV           ``TAG_gain_db``, ``TAG_offset_mv``   10 ms after the release,
                differential step and +-200 mV      for ``diff``, ``up100``,             then 5 cycles, 10 us a
                common-mode steps, each with a      ``down100``, ``up200``,              step, breakpoints after
                5 ms ``rst`` pulse, and +-100 mV    ``down200``                          each edge
                common-mode steps without
``electrode``   differential AC at 1 kHz through    ``gain_db``, ``irn_uvrms``,          none
                a 1 MOhm electrode on each input    ``zin_p_mohm``, ``zin_n_mohm``,
                                                    ``gain_05meg_db`` to
                                                    ``gain_4meg_db``
==============  ==================================  ===================================  ===========================

The corners of ``ac`` and ``noise`` are the -3 dB points against the peak of
the sweep, the last rising and the first falling crossing. A corner outside
the sweep fails its measure, so no value is printed for it, and in ``noise``
the efficiency factors are then not printed either. NEF and PEF take the
output noise integrated from the high-pass corner to the top of the sweep
divided by the peak gain, the -3 dB bandwidth of the same response, the supply current of the operating
point and the simulation temperature (amplifier sizing, section 2). The
input-referred noise is the integral of the input-referred spectrum, because
ngspice's own total read 1 % high in power on a flat spectrum under a sloped
gain.

The spike gain is the output peak-to-peak over the input peak-to-peak. The
tones of ``lfp`` and ``startup`` are fitted over whole cycles with a Hann
window, so that the slow tail of the high-pass transient drops out. The
``lfp`` run starts from the operating point, because the high-pass time
constant runs to minutes at the cold corners. ``gain_error_db`` is the
``startup`` gain less the ``.ac`` gain at 1 kHz of the same deck, and the
start-up budget holds it within 1 dB. ``cm`` and ``psrr`` use ``.op`` and
``.ac`` alone, so that 40 mismatch samples stay fast.

3.2 Tests
---------

``tests/test_lna_amp_benches.py`` runs every deck on a behavioural amplifier
(``tests/cases/lna_benches/lna_reference.spice``) with a gain of 100, poles
at 0.5 Hz and 10 kHz, a cubic term, 100 kOhm of input noise, a common-mode
conversion that rises to 0.01 above 1 kHz and a supply coupling of 1e-4.
Every figure is printed within 1 % of the hand value that the test works out
(0.086 dB for a figure in dB). A doubled gain, exchanged poles, a moved
corner, a doubled noise, a reset of the wrong sense, a slow reset, a swapped
edge in a measure and a garbled or missing ngspice output each show. A
figure planted just past each limit of the specification fails its row and
one just inside holds it.

For ``recovery`` the reference clears its high-pass node with a time
constant of 0.7 ms while the reset is asserted, and a slow copy of the input
common mode scales its gain by 0.5 per volt, so the offset after the release
(7.22 mV for the 100 mV step) and the gains after the common-mode steps
(39.54 and 40.34 dB at +-100 mV) are worked out in the test from the first-order
decay. A doubled step, a step of the other sign, exchanged common-mode steps,
a missing reset and a reset of the wrong sense each move the figures to their
own hand values. For ``electrode`` the reference has 15 pF on each input, and
the gain behind the electrode (39.18 dB) is the divider of the electrode and
that capacitance at 1 kHz. The file (297 tests) took 216 s under
``taskset -c 7 build/venv/bin/python -m pytest -q
tests/test_lna_amp_benches.py``, most of it in the ``recovery`` runs.
