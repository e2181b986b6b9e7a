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
