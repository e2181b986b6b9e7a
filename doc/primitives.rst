===================
licmatch primitives
===================

A licmatch MOS unit is one row of gate fingers on a shared diffusion, drawn by
the project's own code on the layers of the IHP SG13G2 kit. Every source and
drain has a contact column and the gates are contacted above the row. A finger
narrower than a contact column needs (0.30 um, one contact and two enclosures)
has its diffusion widened to that height around each contact column, and its
gates keep the larger gate-to-contact spacing that the kit asks for there.

1. PCell equivalence
====================

The MOS row is drawn beside the kit's own PCell (library ``SG13_dev``, cells
``nmos`` and ``pmos``) with the same ``w``, ``l`` and ``ng``, and both are
extracted with the kit's KLayout LVS deck. The extracted device class, ``w``,
``l``, finger count, ``as``, ``ad``, ``ps`` and ``pd`` must agree within 1 %.
This study compares two extractions and does not replace the LVS check of
sign-off.

1.1 Method
----------

For each point the project's row is drawn from a one-letter record
(``multiplier = {A = 1}``, ``pattern = "A"``, ``dummies = 0``) and the PCell is
placed by KLayout in batch mode (``klayout -zz`` with ``KLAYOUT_PATH`` set to
the kit's ``libs.tech/klayout``). Each layout is written to its own GDS in the
point's run folder and extracted with ``run_lvs.py --net_only --no_simplify``.
Without simplification the deck reports every gate finger as a device of its
own. The study counts the fingers of the compared device and adds up their
``w``, ``as``, ``ad``, ``ps`` and ``pd``, as the deck's device combination
would. On the project's side only the fingers on the gate net of letter A are
taken, so the body tap columns of a row without a ring play no part.

The extractor names the source and drain of each finger by its geometry, so
each finger is turned round where needed before it is added. ``as`` and ``ps``
then always belong to the source net and ``ad`` and ``pd`` to the drain net.
On the project's row these are the record's nets (``s`` and ``da``). The PCell
leaves its diffusion columns unwired, so every column is given a Metal1 label
of its own (``s0``, ``d1``, ``s2`` and so on, the first being the PCell's S
pin), and the diffusion nets are also numbered along the chain of fingers,
which still works on a column that carries no contact. No ``as``/``ad`` or
``ps``/``pd`` pair is compared unordered. The relative difference of a
parameter is ``|project - kit| / kit``.

Every PCell run is given a temp folder of its own (``TMPDIR``), because the
kit's PCell library writes its preprocessed modules to fixed file names in the
temp folder and removes them again. Two runs side by side otherwise delete
each other's files, and the library then fails to load. The study GDS files
contain the kit PCell and are build products of the run folder. They are never
committed.

1.2 Sweep
---------

The points are taken from the device sizes of the thin-oxide pair records in
``tests/cases``. One point with 0.155 um fingers (``n_odd``) is added, because
there half the widening of a narrow finger falls between two 5 nm grid steps
and the project and the PCell round it differently. Thick-oxide rows
(``sg13_hv_nmos``, ``sg13_hv_pmos``) are not in the sweep. The sweep is listed
in table 1.

Table 1. Sweep

========  ============  ======  ======  ==  ===============  =========
point     device        w (um)  l (um)  ng  w a finger (um)  ring
========  ============  ======  ======  ==  ===============  =========
n_min     sg13_lv_nmos  0.15    0.13    1   0.15             substrate
n_narrow  sg13_lv_nmos  0.6     0.13    4   0.15             substrate
n_odd     sg13_lv_nmos  0.62    0.13    4   0.155            substrate
n_tail    sg13_lv_nmos  2       0.5     2   1                none
n_long    sg13_lv_nmos  1       4       1   1                none
n_wide    sg13_lv_nmos  10      0.13    4   2.5              substrate
p_bare    sg13_lv_pmos  0.5     0.13    2   0.25             none
p_abba    sg13_lv_pmos  2       0.5     2   1                nwell
p_long    sg13_lv_pmos  5       4       1   5                nwell
p_wide    sg13_lv_pmos  10      2       4   2.5              nwell
========  ============  ======  ======  ==  ===============  =========

1.3 Results
-----------

Tables 1 and 2 were printed by the command below, run with KLayout 0.30.8 and
the kit under ``$PDK_ROOT``. It exits with 1 when a point misses and with 2
when a point cannot be run.

.. code-block:: sh

   build/venv/bin/python -m licmatch.pcell_study --out build/pcell_study

The extracted figures are given in table 2. A single figure means that both
extractions gave it to four significant digits, and otherwise the project's
figure comes first. Lengths are in um and areas in um2. The "largest" column
is the largest relative difference over the numeric parameters, and
"S/D turned" gives the number of fingers turned round on the project's side
and on the kit's side.

Table 2. Extracted devices, project / kit

========  ============  ======  ======  ==  ===============  ===============  ===========  ===========  =======  ==========  ===========
point     class         w (um)  l (um)  ng  as (um2)         ad (um2)         ps (um)      pd (um)      largest  S/D turned  result
========  ============  ======  ======  ==  ===============  ===============  ===========  ===========  =======  ==========  ===========
n_min     sg13_lv_nmos  0.15    0.13    1   0.1005           0.1005           1.34         1.34         0.00 %   1, 0        agrees
n_narrow  sg13_lv_nmos  0.6     0.13    4   0.312            0.222            4.16         2.96         0.00 %   2, 2        agrees
n_odd     sg13_lv_nmos  0.62    0.13    4   0.3179 / 0.3134  0.2264 / 0.2234  4.19 / 4.16  2.98 / 2.96  1.44 %   2, 2        miss: as ad
n_tail    sg13_lv_nmos  2       0.5     2   0.68             0.38             5.36         2.76         0.00 %   1, 1        agrees
n_long    sg13_lv_nmos  1       4       1   0.34             0.34             2.68         2.68         0.00 %   1, 0        agrees
n_wide    sg13_lv_nmos  10      0.13    4   2.65             1.9              17.12        11.52        0.00 %   2, 2        agrees
p_bare    sg13_lv_pmos  0.5     0.13    2   0.215            0.125            2.68         1.48         0.00 %   1, 1        agrees
p_abba    sg13_lv_pmos  2       0.5     2   0.68             0.38             5.36         2.76         0.00 %   1, 1        agrees
p_long    sg13_lv_pmos  5       4       1   1.7              1.7              10.68        10.68        0.00 %   1, 0        agrees
p_wide    sg13_lv_pmos  10      2       4   2.65             1.9              17.12        11.52        0.00 %   2, 2        agrees
========  ============  ======  ======  ==  ===============  ===============  ===========  ===========  =======  ==========  ===========

The other nine points show no difference in any parameter.

1.4 Known misses
----------------

The point ``n_odd`` misses in ``as`` (1.44 %) and ``ad`` (1.34 %), while its
``ps`` and ``pd`` differ by 0.72 % and 0.68 %. A 0.155 um finger must be
widened by 0.0725 um on each side to reach 0.30 um. The project rounds this up
to 0.075 um, so its contact columns are 0.305 um high. The PCell rounds it down
to 0.070 um and draws its contact columns 0.30 um high, placed off centre. The
PCell also draws no contacts at all at this width, because its contact count
rounds to zero, so its columns would be left unconnected in a real cell. The
miss is kept in the study as it stands and is listed in the test.

1.5 Test
--------

``tests/test_pcell_study.py`` runs the same sweep under pytest, with one run
folder per point below pytest's temporary folder and at most two KLayout
processes at a time. Every KLayout process is stopped after 120 s, because
neither the PCell run nor the deck has a limit of its own. Every point must
agree within 1 % unless the test's ``KNOWN_MISSES`` table lists it with its
parameters and reason. A listed point whose misses change, including one that
starts to agree, fails as well. A missing deck or PCell library, a KLayout
process that exits non-zero or runs out of time, and an extracted netlist that
cannot be read all fail the test. The study is skipped only when ``klayout`` is
not installed. The test file also checks the comparison itself (a 1.5 %
difference fails, a 0.5 % difference passes and a missing parameter fails).

The whole test file (25 tests) took 59 s and 69 s in two runs of
``taskset -c 0,1 build/venv/bin/python -m pytest -q tests/test_pcell_study.py``
on the shared 8-core machine, limited to two cores.

2. Mirror ratio
===============

Every mirror record is measured by the bench ``benches/primitives/mirror.sp``
on its extracted netlist at the three corners of the primitives
configuration. The diode-connected letter A takes a reference of 0.5 uA for
every square (w/l) of an A unit, and the output B is held at the reference's
gate voltage by a controlled source, so both letters see one drain-source
voltage. The figure is the ratio error ``100 (Iout / (N Iref) - 1)`` in per
cent, with N the ratio of the multipliers.

2.1 Limit
---------

A systematic error caused by the drawn cell must stay well below the random
error that mismatch already gives. The random 1-sigma ratio error of every
mirror was taken from 40 mismatch samples of the kit's models at tt on the
schematic (``signoff sim signoff/primitives.toml mirror --schematic --corner
tt --samples 40``). The smallest is 2.11 % (``mirror_p_1to1``), so each
mirror's row holds the systematic error within +-0.2 %, one tenth of it. The
planted fault ``mirror_ratio_doubled`` makes the 1:4 mirror 1:8 after record
validation, and its row fails at about +100 %.

The random errors are listed below.

=====================  =========  ==========
mirror                 unit w/l   1-sigma, %
=====================  =========  ==========
mirror_n_1to1          2 / 1      4.48
mirror_n_1to2          2 / 1      6.03
mirror_n_1to4          1 / 2      8.00
mirror_n_1to8          1 / 2      5.46
mirror_n_1to4_map      1 / 1      6.29
mirror_hvn_1to2        2 / 2      5.24
mirror_p_1to1          2 / 1      2.11
mirror_p_1to4          1 / 2      2.89
mirror_p_1to8_map      1 / 1      2.20
mirror_hvp_1to8        2 / 2      2.40
=====================  =========  ==========

2.2 Results
-----------

The systematic errors of the extracted cells are listed below, in per cent,
from ``signoff sim signoff/primitives.toml mirror``. Every one is under
0.003 %, which is the reference current lost to the thin-oxide gates.

=====================  ==========  ==========  ============
mirror                 tt          ss_hot_low  ff_cold_high
=====================  ==========  ==========  ============
mirror_n_1to1          -0.00006    -0.00003    -0.00013
mirror_n_1to2          -0.00009    -0.00004    -0.00020
mirror_n_1to4          -0.00063    -0.00027    -0.00129
mirror_n_1to8          -0.00113    -0.00049    -0.00233
mirror_n_1to4_map      -0.00020    -0.00009    -0.00040
mirror_hvn_1to2        -0.0000000  0.0000000   0.0000000
mirror_p_1to1          -0.00022    -0.00010    -0.00042
mirror_p_1to4          -0.00162    -0.00082    -0.00270
mirror_p_1to8_map      -0.00087    -0.00043    -0.00162
mirror_hvp_1to8        -0.0000000  0.0000000   0.0000000
=====================  ==========  ==========  ============

The thick-oxide mirrors show errors under 1e-8 %, because the kit models no
gate current for these devices. The bench holds the drain voltages equal, so
these figures say nothing of the output resistance, which it does not
measure.

3. Pseudo-resistor study
========================

The DC path across each feedback capacitor of the amplifier is a
pseudo-resistor element of two series PMOS stages from end a, the amplifier
output, to end b, the OTA gate node. In the plain element the gate of each
stage is tied to its outer end, so stage 1 has gate, source and well on a and
stage 2 has gate and source on b. This is the usual back-to-back pair of
diode-connected devices, and at zero bias both stages sit at zero gate-source
voltage. Both wells are tied to end a. In the replica-biased element the gates
of both stages are driven from a replica loop instead, which sets their
gate-source voltage from a fixed current (section 3.6).

Both elements are swept at four corners. Every resistance is compared with a
hand value or a second simulation, and the high-pass corner is given with one
and with two 7 um MIM units as the feedback capacitor (75 fF and 150 fF). The
study runs ngspice directly on the kit's models and is not part of sign-off.

3.1 Hand value
--------------

In weak inversion the channel current is the difference of a forward and a
reverse component, I = I\ :sub:`F` - I\ :sub:`R`. Each component is an
exponential of the gate voltage over nU\ :sub:`T` times an exponential of its
own diffusion voltage over U\ :sub:`T`, both referred to the well. With gate,
source and well held, the drain conductance is therefore
I\ :sub:`R` / U\ :sub:`T`. At zero drain-source voltage I\ :sub:`R` equals
I\ :sub:`F`, which is the current I\ :sub:`sat` that the same device carries
in saturation at the same gate-source voltage. One stage then has

.. code-block:: text

   R = U_T / I_sat

and two equal stages have R = 2 U\ :sub:`T` / I\ :sub:`sat`. The slope factor
n does not appear, because source and drain act on the channel directly. The
gate-driven form n U\ :sub:`T` / I is the inverse transconductance and would
read 1.3 to 1.5 times high. The well adds nothing to first order at zero bias,
because it moves both components alike.

The kit's sg13_lv_pmos and sg13_hv_pmos subcircuits connect the PSP drain and
source junctions to the well terminal, with areas and perimeters computed from
w when none are given. With both wells on a, the diffusion of stage 2 at b
lies directly across the element and the two inner diffusions load the inner
node to a. With g\ :sub:`ch` = I\ :sub:`sat` / U\ :sub:`T` for each stage and
g\ :sub:`j` the zero-bias conductance of one diffusion, the conductance from a
to b is given below. The last line is for two stages whose well is on a quiet
node at the same level, where only the channels couple a to b.

.. code-block:: text

   two stages     G = g_j + g_ch (g_ch + 2 g_j) / (2 g_ch + 2 g_j)
   one stage      G = g_ch + g_j
   quiet well     G = g_ch^2 / (2 g_ch + 2 g_j)

The junction term sets a ceiling of 1 / g\ :sub:`j` on any element with its
well on a, whatever its gates do.

``study.py`` computes the hand values from a separate ``.op`` of one stage
device (``device.sp``). I\ :sub:`sat` is read at the source terminal with
0.2 V across the device at the stage's gate-source voltage, so that the drain
junction and the gate current to the drain are not counted. g\ :sub:`j` is
read at the well terminal with both diffusions 5 mV either side of the well.

3.2 Method
----------

The study runs three plain ngspice decks from ``blocks/lna/studies/pseudo_res``
at the corners listed below. The supply enters only the replica deck.

Table 3.1. Corners

=======  ===========  ===========  ========  =======  ===========================================
corner   MOS section  cap section  temp (C)  vdd (V)  corner or crossing of the specification
=======  ===========  ===========  ========  =======  ===========================================
tt 27 C  mos_tt       cap_typ      27        1.2      tt
ss 85 C  mos_ss       cap_wcs      85        1.08     ss_hot_low
ff 0 C   mos_ff       cap_bcs      0         1.32     ff_cold_high
ff 85 C  mos_ff       cap_bcs      85        1.08     fast and hot at low supply, small capacitors
=======  ===========  ===========  ========  =======  ===========================================

The decks are listed below.

Table 3.2. Decks

==========  ===============================================================================
deck        content
==========  ===============================================================================
element.sp  two stages, one stage and two stages with the well on a quiet node, with their
            AC resistance at 1 uHz and DC chord over +-5 mV, and one MIM unit
device.sp   one stage device at its gate-source voltage, ``.op`` for I\ :sub:`sat` and
            g\ :sub:`j`
replica.sp  replica loop driving an element into a held end b and one into a floating end b
==========  ===============================================================================

The lv stages are 0.15 um wide, the kit's minimum, at lengths of 2, 5 and
10 um. The hv stage is 0.3/10, the thick-oxide minimum width. 10 um is the
longest length for which the kit's model cards of both devices are stated to
be valid.

Every run has its own folder (``build/pseudo_res_study/POINT/DECK`` or one
below pytest's temporary folder) with the deck, a generated ``bench.inc`` for
the corner, size and levels, and a copy of the kit's ``.spiceinit``. ngspice
runs with ``PDK=ihp-sg13g2`` and ``set num_threads=1``, two runs at a time.
The decks rely on four settings that are not the usual ones.

- The plain element and the device are held at 0 V. The kit's PMOS
  subcircuits have no terminal to the substrate, so the level does not enter,
  and the second review reports the same resistance at 0.3 V and 0.72 V
  (``pr_element.sp``). The replica deck runs at 0.72 V, because its follower
  needs the supply.
- Each element and device is a bank of 100 parallel copies, and every figure
  is scaled back to one. This lifts DC currents as small as 0.15 fA a device
  well above the abstol of 1e-15 A that the operating point needs to converge.
  gmin is 1e-18 S.
- Each held end b sits 1 uV above end a, because the kit's PSP model returns
  nan on an inner node whose devices all sit at exactly zero drain-source
  voltage. The 1 uV / R that this draws through the element is taken off the
  gate current of table 3.8.
- The transient fallback of the operating point is switched off
  (``optran 1 1 1 0 0 0``), because on these nodes it can step without end.
  Newton iterations are limited by count (``itl1`` 200, ``itl2`` 100).

A run stops the study when ngspice exits non-zero, prints an error or an
aborted analysis, or leaves a figure out, empty or not a number. The tables
below were printed by the command below, with ngspice 45 and the kit under
``$PDK_ROOT``. It ran 48 decks in about 4 s and exits with 0 when every
checked figure agrees with its hand value or second simulation within 10 %,
with 1 when one does not and with 2 when a run fails. It exited with 0.

.. code-block:: sh

   build/venv/bin/python blocks/lna/studies/pseudo_res/study.py

3.3 Plain element
-----------------

The resistance of the plain element at zero bias is listed below with the hand
value of section 3.1, the channel-only estimate 2 U\ :sub:`T` / I\ :sub:`sat`,
the element with its well on a quiet node and the fall from tt 27 C. A stage
is named by its device (lv for sg13_lv_pmos, hv for sg13_hv_pmos) and its w/l
in um.

Table 3.3. Plain element at zero bias (element.sp, device.sp)

==========  =======  =========  =======  ========  ===========  ========  ===============  =================  =====
stage       corner   Isat (fA)  gj (fS)  R (TOhm)  hand (TOhm)  diff (%)  2UT/Isat (TOhm)  quiet well (TOhm)  fall
==========  =======  =========  =======  ========  ===========  ========  ===============  =================  =====
lv 0.15/2   tt 27 C  145.9      3.991    0.3551    0.3537       +0.4      0.3545           0.3561             1
lv 0.15/2   ss 85 C  436.8      982.2    0.1177    0.1174       +0.2      0.1413           0.1515             3.02
lv 0.15/2   ff 0 C   510.6      0.1535   0.09331   0.09219      +1.2      0.09219          0.09331            3.81
lv 0.15/2   ff 85 C  26574      1153     0.002343  0.002313     +1.3      0.002323         0.002355           152
lv 0.15/5   tt 27 C  57.79      3.991    0.8699    0.8903       -2.3      0.8951           0.876              1
lv 0.15/5   ss 85 C  177.7      982.2    0.2322    0.2336       -0.6      0.3474           0.4024             3.75
lv 0.15/5   ff 0 C   202.3      0.1535   0.2284    0.2328       -1.8      0.2328           0.2285             3.81
lv 0.15/5   ff 85 C  10852      1153     0.005611  0.005633     -0.4      0.005688         0.005684           155
lv 0.15/10  tt 27 C  29.09      3.991    1.68      1.759        -4.5      1.778            1.702              1
lv 0.15/10  ss 85 C  89.81      982.2    0.3537    0.3566       -0.8      0.6873           0.9017             4.75
lv 0.15/10  ff 0 C   102        0.1535   0.443     0.4615       -4.0      0.4616           0.4431             3.79
lv 0.15/10  ff 85 C  5494       1153     0.01092   0.01102      -0.9      0.01124          0.0112             154
hv 0.3/10   tt 27 C  0.5774     0.2422   85.46     86.78        -1.5      89.59            89.13              1
hv 0.3/10   ss 85 C  16.4       79.18    2.601     2.636        -1.3      3.763            4.231              32.9
hv 0.3/10   ff 0 C   0.1505     0.01033  309.2     311.3        -0.7      312.8            311.2              0.276
hv 0.3/10   ff 85 C  81.23      90.16    0.6779    0.6898       -1.7      0.7599           0.7705             126
==========  =======  =========  =======  ========  ===========  ========  ===============  =================  =====

The resistance agrees with the hand value within 4.5 % at every point. The
largest differences (lv 0.15/10 at tt 27 C and ff 0 C) come from the small
rise of I\ :sub:`sat` with 0.2 V across the device. 2 U\ :sub:`T` /
I\ :sub:`sat` alone agrees within 6 % below 85 C. At 85 C the junction at b
carries a large share, 0.98 pS for an lv diffusion at ss 85 C (a ceiling of
1.02 TOhm) and 79 fS for an hv diffusion (12.6 TOhm). The figures of
lv 0.15/5 agree with those of the second review (0.870, 0.232, 0.228 and
0.0056 TOhm).

No lv length reaches 1.93 TOhm at ss 85 C. The 10 um stage gives 0.354 TOhm,
its channels alone give 0.90 TOhm, and the junction ceiling of 1.02 TOhm bars
any lv element with its well on a, whatever its length or gate bias. The hv
0.3/10 element gives 2.60 TOhm there. Every plain element falls 126 to 155
times from tt 27 C to ff 85 C, and the hv element rises 3.6 times at ff 0 C.
The junction figures hold for the kit's default diffusions, which the model
card computes from w. An extracted cell with larger diffusions has a
proportionally lower ceiling.

3.4 Two stages against one
--------------------------

The DC chord over +-5 mV around zero bias is listed below for one stage and
for two, with their ratio and the ratio of their hand values. At 27 C and 0 C
the junctions carry little, and two stages give 1.97 to 2.02 times the
resistance of one. At 85 C the junction at b lies across both elements, so the
ratio falls to between 1.40 and 2.01, and it agrees with the hand ratio within
1.1 %. Two stages written as one device line with a multiplier would instead
give a ratio of 0.5.

Table 3.4. Two stages against one (element.sp)

==========  =======  ================  =================  =====  ==========  ========
stage       corner   one stage (TOhm)  two stages (TOhm)  ratio  hand ratio  diff (%)
==========  =======  ================  =================  =====  ==========  ========
lv 0.15/2   tt 27 C  0.176             0.3548             2.015  1.997       +0.9
lv 0.15/2   ss 85 C  0.06573           0.1175             1.788  1.777       +0.6
lv 0.15/2   ff 0 C   0.04614           0.09326            2.021  2.000       +1.1
lv 0.15/2   ff 85 C  0.001165          0.00234            2.008  1.995       +0.7
lv 0.15/5   tt 27 C  0.4324            0.8695             2.011  1.993       +0.9
lv 0.15/5   ss 85 C  0.1463            0.232              1.586  1.574       +0.7
lv 0.15/5   ff 0 C   0.113             0.2284             2.021  2.000       +1.1
lv 0.15/5   ff 85 C  0.002803          0.005607           2.000  1.987       +0.7
lv 0.15/10  tt 27 C  0.8379            1.679              2.004  1.986       +0.9
lv 0.15/10  ss 85 C  0.2527            0.3534             1.399  1.388       +0.8
lv 0.15/10  ff 0 C   0.2193            0.4431             2.021  2.000       +1.0
lv 0.15/10  ff 85 C  0.005491          0.01091            1.988  1.975       +0.7
hv 0.3/10   tt 27 C  43.36             85.4               1.970  1.958       +0.6
hv 0.3/10   ss 85 C  1.604             2.599              1.620  1.610       +0.6
hv 0.3/10   ff 0 C   153.9             308.9              2.007  1.994       +0.7
hv 0.3/10   ff 85 C  0.3591            0.6775             1.887  1.878       +0.5
==========  =======  ================  =================  =====  ==========  ========

3.5 High-pass corner
--------------------

The feedback capacitor is one or two MIM units of 7 um by 7 um. The
capacitance of one unit at each corner is listed below, simulated with the
corner's cap section and computed from the section's area term and the
model's fixed edge term of 40 aF/um.

Table 3.5. MIM unit (element.sp)

=======  ===========  =============  =========  ========
corner   cap section  MIM unit (fF)  hand (fF)  diff (%)
=======  ===========  =============  =========  ========
tt 27 C  cap_typ      74.62          74.62      +0.0
ss 85 C  cap_wcs      81.99          81.97      +0.0
ff 0 C   cap_bcs      67.26          67.27      -0.0
ff 85 C  cap_bcs      67.28          67.27      +0.0
=======  ===========  =============  =========  ========

The high-pass corner 1 / (2 pi R C\ :sub:`f`) of every element is listed
below, with C\ :sub:`f` one unit (75 fF, 74.6 fF at cap_typ) or two units
(150 fF) at the corner's cap section.

Table 3.6. High-pass corner (element.sp, replica.sp)

=======  ==========  =======  =======  ========  ==============  ===============
gates    stage       corner   cap      R (TOhm)  fHP 75 fF (Hz)  fHP 150 fF (Hz)
=======  ==========  =======  =======  ========  ==============  ===============
plain    lv 0.15/2   tt 27 C  cap_typ  0.3551    6.01            3
plain    lv 0.15/2   ss 85 C  cap_wcs  0.1177    16.5            8.25
plain    lv 0.15/2   ff 0 C   cap_bcs  0.09331   25.4            12.7
plain    lv 0.15/2   ff 85 C  cap_bcs  0.002343  1010            505
plain    lv 0.15/5   tt 27 C  cap_typ  0.8699    2.45            1.23
plain    lv 0.15/5   ss 85 C  cap_wcs  0.2322    8.36            4.18
plain    lv 0.15/5   ff 0 C   cap_bcs  0.2284    10.4            5.18
plain    lv 0.15/5   ff 85 C  cap_bcs  0.005611  422             211
plain    lv 0.15/10  tt 27 C  cap_typ  1.68      1.27            0.635
plain    lv 0.15/10  ss 85 C  cap_wcs  0.3537    5.49            2.74
plain    lv 0.15/10  ff 0 C   cap_bcs  0.443     5.34            2.67
plain    lv 0.15/10  ff 85 C  cap_bcs  0.01092   217             108
plain    hv 0.3/10   tt 27 C  cap_typ  85.46     0.025           0.0125
plain    hv 0.3/10   ss 85 C  cap_wcs  2.601     0.746           0.373
plain    hv 0.3/10   ff 0 C   cap_bcs  309.2     0.00765         0.00383
plain    hv 0.3/10   ff 85 C  cap_bcs  0.6779    3.49            1.74
replica  lv 0.15/10  tt 27 C  cap_typ  409.8     0.0052          0.0026
replica  lv 0.15/10  ss 85 C  cap_wcs  1.019     1.9             0.952
replica  lv 0.15/10  ff 0 C   cap_bcs  1021      0.00232         0.00116
replica  lv 0.15/10  ff 85 C  cap_bcs  0.8666    2.73            1.36
replica  hv 0.3/10   tt 27 C  cap_typ  13.09     0.163           0.0815
replica  hv 0.3/10   ss 85 C  cap_wcs  12.55     0.155           0.0773
replica  hv 0.3/10   ff 0 C   cap_bcs  11.77     0.201           0.101
replica  hv 0.3/10   ff 85 C  cap_bcs  10.18     0.232           0.116
=======  ==========  =======  =======  ========  ==============  ===============

3.6 Replica-biased element
--------------------------

The replica is ten devices of the stage size in parallel, with source and well
on a quiet node r at the element's level (0.72 V in the deck, a replica of the
output common mode). Its drain x is sunk by a replica current of 40 fA, which
is 4 fA a device. An sg13_hv_pmos source follower (w 1 um, l 1 um, 5 nA from
vdd) takes its gate from x and drives the gate node g of the replica and of
every stage. The follower is thick-oxide, so that no gate current reaches x.
The loop settles where each replica device carries 4 fA, and the stages at the
same gate-source voltage then carry the same current. The resistance is then
2 U\ :sub:`T` / 4 fA (12.9 TOhm at 27 C) whatever the threshold voltage. The
wells of the element stay on a.

The follower lets g rise above r, which a diode-connected replica cannot do.
A diode sets only currents above the device's current at zero gate-source
voltage, and so only resistances below that of the plain stack. The replica
current was chosen for the plan's budget of 0.2 Hz at tt with one MIM unit,
which needs 10.7 TOhm at 27 C and so at most 4.8 fA a device. It is an ideal
source in the deck, and producing 40 fA from ``ibias`` is not part of this
study.

The loop's gate lift (g - r), the replica's source-drain voltage, the current
of one stage device at that lift (``device.sp``), the resistance, its hand
value from that current, its DC chord and the value that 4 fA a device would
give are listed below for 10 um elements of both devices. A lost loop is
marked in the hand-value column.

Table 3.7. Replica-biased element (replica.sp, device.sp)

==========  =======  ========  ===============  ============  ========  ===========  ===============  ================
stage       corner   lift (V)  replica Vsd (V)  I stage (fA)  R (TOhm)  hand (TOhm)  DC chord (TOhm)  from Irep (TOhm)
==========  =======  ========  ===============  ============  ========  ===========  ===============  ================
lv 0.15/10  tt 27 C  +0.772    -0.247           -43.9         409.8     lost         1693             12.01
lv 0.15/10  ss 85 C  +0.484    -0.004           -8.02         1.019     lost         1.019            0.9056
lv 0.15/10  ff 0 C   +0.943    -0.431           -188          1021      lost         -1447            11.74
lv 0.15/10  ff 85 C  +0.427    -0.053           -104          0.8666    lost         0.8661           0.7839
hv 0.3/10   tt 27 C  -0.083    +0.609           3.86          13.09     13.33        13.2             12.87
hv 0.3/10   ss 85 C  +0.411    +0.068           0.0191        12.55     12.53        12.54            5.933
hv 0.3/10   ff 0 C   -0.125    +0.640           3.93          11.77     11.98        11.74            11.77
hv 0.3/10   ff 85 C  +0.321    +0.054           0.26          10.18     10.18        10.17            5.508
==========  =======  ========  ===============  ============  ========  ===========  ===============  ================

With hv stages the loop holds at every corner. At 27 C and 0 C the
resistance follows the replica current within 2 % (13.1 and 11.8 TOhm). At
85 C the replica's own drain junction, reverse-biased by its source-drain
voltage, takes nearly all of the 4 fA, because the follower's gate draws
nothing. The stage current then drops to 0.02 fA at ss 85 C and 0.26 fA at
ff 85 C, the loop lifts the gates by 0.41 V and 0.32 V, and the element sits
near its junction ceiling at 12.6 and 10.2 TOhm instead of the 5.9 and
5.5 TOhm that the current alone would give. Both effects raise the
resistance, and the spread over the four corners is 10.2 to 13.1 TOhm. The
small-signal resistance agrees with the hand value and the DC chord within
2 %.

With lv stages the loop is lost at every corner. The thin-oxide gate current
from g into the replica drain is larger than the 4 fA that the replica should
carry, so x rises above r (a source-drain voltage of -0.004 to -0.43 V) and
the gates go 0.43 to 0.94 V above the element. At 85 C the element then sits
at its junction ceiling (1.02 TOhm at ss 85 C, 0.87 TOhm at ff 85 C). At 27 C
and 0 C the gate current and not the channel sets the current at b. The
small-signal resistance and the DC chord then differ four times at tt 27 C and
have opposite signs at ff 0 C, and the device current at the lift is negative
at its source. These rows are printed as simulated and are not checked.

The thin-oxide gate current of the element flows into end b (design review
R1). It is listed below as the current into a held end b, its product with the
element's resistance, and the shift of a floating end b, which a second
element in the same deck gives.

Table 3.8. Gate current into end b (replica.sp)

==========  =======  ===========  ==========  ===============
stage       corner   into b (fA)  I x R (mV)  floating b (mV)
==========  =======  ===========  ==========  ===============
lv 0.15/10  tt 27 C  43.9         17973       255.2
lv 0.15/10  ss 85 C  8.0          8.2         7.7
lv 0.15/10  ff 0 C   188.3        192226      432.9
lv 0.15/10  ff 85 C  104.3        90.4        54.9
hv 0.3/10   tt 27 C  0.0          0.0         0.0
hv 0.3/10   ss 85 C  0.0          0.0         0.0
hv 0.3/10   ff 0 C   0.0          0.0         0.0
hv 0.3/10   ff 85 C  0.0          0.0         0.0
==========  =======  ===========  ==========  ===============

The lv element injects 8 to 188 fA into b. The floating end shifts by 7.7 mV
at ss 85 C, where I x R gives 8.2 mV, and by 55 to 433 mV at the other
corners, against the gate-shift budget of 20 mV. Where the shift exceeds
about U\ :sub:`T` the element is far outside its small-signal range, and
I x R is no estimate of it. The kit models no gate current for sg13_hv_pmos,
so the zeros of the hv element are the model's and not a measured leakage.

3.7 Budget and high-pass row
----------------------------

The resistance of each element at ss 85 C and its high-pass corner at ff 85 C
with cap_bcs are listed below against the budget of 1.93 TOhm and the 1 Hz
row.

Table 3.9. Budget and high-pass row

=======  ==========  ================  =========  ===================  ====================
gates    stage       R ss 85 C (TOhm)  1.93 TOhm  ff 85 C, 75 fF (Hz)  ff 85 C, 150 fF (Hz)
=======  ==========  ================  =========  ===================  ====================
plain    lv 0.15/2   0.1177            misses     1010 (misses)        505 (misses)
plain    lv 0.15/5   0.2322            misses     422 (misses)         211 (misses)
plain    lv 0.15/10  0.3537            misses     217 (misses)         108 (misses)
plain    hv 0.3/10   2.601             holds      3.49 (misses)        1.74 (misses)
replica  lv 0.15/10  1.019             misses     2.73 (misses)        1.36 (misses)
replica  hv 0.3/10   12.55             holds      0.232 (holds)        0.116 (holds)
=======  ==========  ================  =========  ===================  ====================

No plain stack holds the high-pass row at ff 85 C. The plain lv stacks miss
the 1.93 TOhm budget at ss 85 C with cap wcs (0.12 to 0.35 TOhm) and the 1 Hz
row at ff 85 C (108 to 1010 Hz). The plain hv 0.3/10 stack holds 1.93 TOhm at
ss 85 C with cap wcs (2.60 TOhm) but misses 1 Hz at ff 85 C, with 3.49 Hz for
75 fF and 1.74 Hz for 150 fF. The replica-biased lv element misses both, with
1.02 TOhm at ss 85 C and 2.73 Hz and 1.36 Hz at ff 85 C, and its gate current
breaks the gate-shift budget at three corners. The replica-biased hv 0.3/10
element holds both, with 12.6 TOhm at ss 85 C and 0.23 Hz for 75 fF and
0.12 Hz for 150 fF at ff 85 C. With one MIM unit it stays at or below 0.23 Hz
at all four corners and gives 0.16 Hz at tt 27 C.

3.8 Recommended element and bias
--------------------------------

The element and bias recommended for the sizing code are listed below.

Table 3.10. Recommended element and bias

=================  ===========================================================
item               value
=================  ===========================================================
stage              sg13_hv_pmos, w 0.3 um, l 10 um, ng 1
element            two stages in series, one device line each with a named
                   inner node
wells              both on end a, the amplifier output
gates              one node g from the replica loop
replica            10 stage devices in parallel, source and well on a quiet
                   node at the element's level
replica current    40 fA (4 fA a device)
follower           sg13_hv_pmos, w 1 um, l 1 um, 5 nA from vdd
resistance         10.2 to 13.1 TOhm at the four corners
high-pass corner   0.16 to 0.23 Hz with one MIM unit, 0.08 to 0.12 Hz with two
=================  ===========================================================

The plan names sg13_lv_pmos devices for the pseudo-resistor (section 7.1 of
the plan), so this recommendation is a change of the plan and is recorded as finding D2 of the design
review record. The loop was run at 0.72 V only. At the 0.3 V level of the
PMOS gate path the replica drain would have to sit 0.61 to 0.64 V below the
replica node, its source-drain voltage at 27 C and 0 C, which is below vss,
so that path needs another level shift. The amplifier sizing takes the
plain thick-oxide element there instead, whose corner sees the whole
capacitance of the PMOS path (the amplifier sizing document, section 4). The
study writes the element table ``blocks/lna/tables/pseudo_res.csv`` that the
sizing reads, with ``build/venv/bin/python blocks/lna/studies/pseudo_res/study.py
--table``. The study holds both ends of the element at one level. The element under the output swing, its noise,
mismatch, the other crossings (ss 0 C among them) and extracted diffusions
were not run.

3.9 Test
--------

``tests/test_pseudo_res_study.py`` runs the whole study once below pytest's
temporary folder. It checks that the resistance of every plain point agrees
with its hand value within 10 % for two stages, one stage and the quiet well,
and that it does not agree with the one-stage hand value, so that a factor of
2 fails. It also checks the following.

- Two stages give twice the resistance of one within 10 % at tt 27 C and the
  hand ratio within 10 % at every corner.
- The MIM unit agrees with the kit's terms within 1 %.
- The replica-biased hv element agrees with its hand value and its DC chord
  within 10 %, follows 2 U\ :sub:`T` / 4 fA within 10 % below 85 C, holds
  1.93 TOhm at ss 85 C and holds 1 Hz at every corner with both capacitors.
- The floating-end shift agrees with I x R within 10 % where it is below
  U\ :sub:`T` / 2, and the lv element drives current into end b.

An output line that cannot be read, an ngspice error, a missing figure and a
missing ngspice on the path each fail. The study tests are skipped only when
ngspice is not installed. With the hand conductance doubled by a one-off
script, all 16 plain points fell outside the tolerance. The test file
(20 tests) took 4.3 s under
``taskset -c 0,1 build/venv/bin/python -m pytest -q tests/test_pseudo_res_study.py``.
