=========================
licmatch amplifier sizing
=========================

The devices of the neural recording amplifier (``lna``) are sized from tables
that ngspice writes from the kit's PSP models for the four MOS devices of
IHP SG13G2 at the three corners of the ``lna`` specification and one
crossing. The input stage
is the current-reuse stage of the plan (section 7.1), with sg13_hv_nmos and
sg13_hv_pmos input devices at 2 uA each per half circuit. Its noise advantage
over an NMOS-only stage at the same current is measured in section 3 and
compared with a hand value taken from the tables. The noise and power
efficiency factors are computed by ``blocks/lna/figures.py`` as given in
section 2. The pseudo-resistor element across each feedback capacitor is
chosen from the study of section 5.

1. Device tables
================

1.1 Bias
--------

Each table row is one operating point of a device of W = 10 um (one finger)
with its source and bulk on the rail and a drain-source voltage of 0.3 V in
magnitude. The NMOS source sits at 0 V. The PMOS source and bulk sit at the
corner's supply, which has no effect on the figures because only the
terminal differences enter. The lengths are 0.5, 1, 2, 5 and 10 um for every
device, which lies inside the model range of both oxides (the thick-oxide
minimum is 0.45 um for the NMOS and 0.40 um for the PMOS). The target drain
current densities are 15 points spaced logarithmically from 1 nA/um to
10 uA/um. A density that a length does not reach below a gate-source voltage
of 1.5 V is left out, so the tables hold 63 to 75 rows each.

The corners are listed below. The first three are the corners of
``signoff/lna.limits.toml``, with the MOS sections of ``cornerMOSlv.lib`` and
``cornerMOShv.lib``. ``ss_cold_low`` is the crossing of the slow models at
0 C with the low supply, where the thick-oxide thresholds are highest, and is
the fourth column of the sizing's budgets (section 4.3).

============  ===========  ===========  ==========
corner        MOS section  temperature  supply
============  ===========  ===========  ==========
tt            mos_tt       27 C         1.2 V
ss_hot_low    mos_ss       85 C         1.08 V
ff_cold_high  mos_ff       0 C          1.32 V
ss_cold_low   mos_ss       0 C          1.08 V
============  ===========  ===========  ==========

1.2 Method
----------

The current density is set by a sweep and interpolation, not by a feedback
source. A first ngspice run sweeps the gate-source voltage of one device for
each length from 0 to 1.5 V in 5 mV steps. The gate voltage of every target
density is interpolated on log(ID) of that sweep, and a second run sets each
device's gate to that voltage with ``alter`` and takes one operating point.
The drain current of every row is the simulated one and lies within 5 % of
its target. Every figure of a row is read from the PSP operating-point
parameters of that second run, as listed below.

=================  ====================================================
figure             source
=================  ====================================================
gm/ID, gm/gds      ``ids``, ``gm``, ``gds``
cgg                ``cgg + cgsol + cgdol``, so overlaps are included
white noise        ``sid``, the drain current noise PSD, divided by gm²
flicker noise      ``sfl``, the flicker current PSD at 1 Hz, over gm²
flicker at 10 Hz   ``sfl / 10^ef``, with the model's own exponent ``ef``
gamma              ``sid / (4kT gm)`` at the corner temperature
gate current       ``ige``, the gate terminal current
=================  ====================================================

The PSP parameter ``cgg`` alone leaves out the overlap capacitances, which
the ``.ac`` check of section 1.7 sees. The flicker exponent (``efo`` in the
kit's parameter files) is 1 for three devices and 1.152 for sg13_hv_pmos, so
the operating-point figure ``sqrtsff``, which assumes 1/f, is not used.

Noise is stored as the input-referred power spectral density (V²/Hz) of a
device 1 um wide at the row's density and length. A device of W um at the
same density and length has 1/W of it. ngspice prints ``.noise`` spectra in
V/sqrt(Hz), so a spectrum must be squared before it is compared with these
columns. The gate current noise is not in the noise columns, because it
depends on the source impedance.

At 0.3 V the long devices leave saturation at the highest densities. The
column ``vdsat`` marks these rows (125 of 1117 rows have ``vdsat`` at or above
0.3 V), and their gamma and gm/gds are linear-region values.

1.3 Columns
-----------

The columns of every table are listed below. Per-width columns are per um of
gate width.

===================  =======  ==============================================
column               unit     meaning
===================  =======  ==============================================
``l_um``             um       drawn channel length
``id_per_w``         A/um     drain current density
``vgs``              V        gate-source voltage, magnitude
``vdsat``            V        saturation voltage from the model, magnitude
``gm_id``            1/V      gm/ID
``gm_gds``           1        intrinsic gain gm/gds at 0.3 V
``cgg_per_w``        F/um     total gate capacitance
``sv_white``         V²/Hz    white input-referred PSD of a 1 um device
``sv_flicker_1hz``   V²/Hz    flicker input-referred PSD at 1 Hz, 1 um
``sv_flicker_10hz``  V²/Hz    flicker input-referred PSD at 10 Hz, 1 um
``gamma``            1        thermal noise factor against gm
``ig_per_w``         A/um     gate current, magnitude
===================  =======  ==============================================

1.4 Files and generation
------------------------

The tables are the sixteen files ``blocks/lna/tables/<device>_<corner>.csv``,
1117 rows and 135 kB in all. Each begins with comment lines that name the
generator and its command, the model section, the bias and the units. They
are written by the command below, which runs at most three ngspice processes
at a time, one thread each, every job in its own run folder under
``build/tables``. The kit's ``.spiceinit`` is copied beside every deck and
``PDK`` is set to ``ihp-sg13g2``.

.. code-block:: sh

   build/venv/bin/python blocks/lna/tables.py

A full generation of the sixteen tables took 1.7 to 2.0 s on the shared
8-core machine and 2.2 to 2.6 s wall time in four runs under
``taskset -c 0,1``, the spread following the load of the machine. Repeated
generations gave byte-identical files, and the twelve tables of the first
three corners were unchanged when ``ss_cold_low`` was added.

1.5 Reach of gm/ID
------------------

The highest gm/ID of each thick-oxide length and the density at which gm/ID
is 20 per volt are listed below, printed by
``build/venv/bin/python blocks/lna/tables.py --summary``. A dash means that
no density in the table reaches 20 per volt.

==============  ======  ======  ==============  ==========  ==============
device          l (um)  tt max  tt nA/um at 20  ss_hot_low  ss_hot_low
                                                max         nA/um at 20
==============  ======  ======  ==============  ==========  ==============
sg13_hv_nmos    0.5     28.52   409.35          23.41       172.74
sg13_hv_nmos    1       28.85   160.70          23.42       66.93
sg13_hv_nmos    2       28.38   68.79           23.05       28.12
sg13_hv_nmos    5       27.85   25.27           22.73       9.65
sg13_hv_nmos    10      27.19   12.12           22.33       4.63
sg13_hv_pmos    0.5     25.63   80.80           20.76       15.85
sg13_hv_pmos    1       25.12   38.76           20.30       4.43
sg13_hv_pmos    2       24.93   18.47           20.20       1.97
sg13_hv_pmos    5       24.37   7.27            19.86       \-
sg13_hv_pmos    10      23.44   3.56            19.23       \-
==============  ======  ======  ==============  ==========  ==============

At 2 uA and 80/5 um the tables give a gate-source voltage of 0.568 V for the
NMOS and 0.712 V for the PMOS at tt, as the plan states. The NMOS then runs at
gm/ID 20.0, but the PMOS runs at only 14.8 (12.6 at ss_hot_low). A
thick-oxide PMOS at 2 uA needs about 275 um at 5 um length to reach 20 per
volt at tt, and no length of 5 um or more reaches 20 at ss_hot_low. The
sizing code must therefore choose the PMOS input length and width from these
tables and not from the plan's 80/5 um.

1.6 Loader
----------

``blocks/lna/tables.py`` is also imported by the sizing code (with
``blocks/lna`` on ``sys.path``). ``load(device, corner)`` returns one table
and raises ``TableError`` on a missing file, a first line that does not name
the generator, a missing or extra column, a short row, or a field that is not
a finite number. ``interpolate(table, length, gm_over_id)`` returns every
column at a target gm/ID, and ``at_density(table, length, id_per_w)`` at a
target density. At one length the rows are interpolated geometrically for
the positive columns and linearly for the others. Where two densities give
the same gm/ID the higher density is taken, which is the smaller device. A
length between two table lengths is interpolated geometrically in L. A target
outside the table raises ``ValueError``.

1.7 Test
--------

``tests/test_lna_tables.py`` loads all sixteen tables and checks their first
line, their lengths, their size and that only the thin-oxide devices carry
gate current. It regenerates ``sg13_lv_nmos`` at tt and ``sg13_hv_pmos`` at
ss_hot_low into a temporary folder and compares every column with the
committed file within a relative 1e-4. One row of ``sg13_hv_pmos`` at tt (2 um,
27 nA/um) is rebuilt as a common-source stage with ``.noise`` from 1 Hz to
1 MHz and ``.ac`` at 1 kHz. The squared ngspice spectrum agrees with the
white and flicker columns within 1 % at every decade, and the drain current,
gm and gate capacitance agree within 0.1 %. A missing or garbled table, a
missing column, an ngspice run that exits with an error (corner ``nokit``),
a missing sweep file and an operating point with a missing value all fail.
A missing ``ngspice`` fails the ngspice steps, with a message that names
it.

2. Noise efficiency factors
===========================

The noise efficiency factor and the power efficiency factor follow High-density
neural recording system design, section "Figure of merit for neural
recording", equations 5 and 6.

.. code-block:: text

   NEF = V_irn sqrt(2 I_tot / (pi U_T 4kT BW))
   PEF = NEF² V_DD

V_irn is the total input-referred noise, I_tot the total supply current,
U_T = kT/q, BW the -3 dB bandwidth and V_DD the supply. The stored copy of the
reference gives the symbols and their meaning but not the typeset equations,
so the form above is the customary one. It reproduces the figures of the
second review (design review record, section 3.5) exactly.

``nef(noise_vrms, total_current, bandwidth, temperature)`` and
``pef(..., supply, ...)`` in ``blocks/lna/figures.py`` take the noise that
the caller has integrated from the amplifier's output noise over the whole
band (to the top of the AC sweep) and divided by the midband gain, and the
-3 dB bandwidth of that same response. The input-referred spectrum must not
be integrated for them, because it rises outside the band. The temperature is
in kelvin and is 300.15 K unless given.

``tests/test_lna_figures.py`` holds the hand calculation below at ss_hot_low
(358.15 K), 6 uVrms, 5.7 uA, 10 kHz and 1.08 V.

=============================  ==============
quantity                       hand value
=============================  ==============
U_T                            30.863 mV
4kT                            1.97792e-20 J
pi U_T 4kT BW                  1.91777e-17 V W
2 I_tot / (pi U_T 4kT BW)      5.94441e11 /V²
square root                    7.71000e5 /V
NEF                            4.626
PEF                            23.11
=============================  ==============

The test also checks the review's 30 kHz case (NEF 3.174 with the 7.13 uVrms
of the whole band, 2.671 with 6 uVrms kept, PEF 10.88) and that a value that
is not positive raises ``ValueError``.

3. Current-reuse study
======================

3.1 Half circuits
-----------------

The study compares two half circuits at the same current. The NMOS-only stage
is one NMOS input device. The current-reuse stage is the same NMOS and a PMOS
whose drains share the output and whose gates take the same input. Both
devices of the current-reuse stage carry the full 2 uA. Each source is fed by
an ideal current source with 1 F across it, so the tail node is an AC ground.
The output is held at 0.6 V by a voltage source, and the short-circuit output
current is read through a current-controlled voltage source of 1 Ohm. The
gates are driven from the input through ideal level shifts, which stands for
AC coupling without capacitive division. The load, the tail devices, the
coupling capacitors and the pseudo-resistors are not in the study.

The NMOS bulk is on ground and the PMOS bulk on its source. The variants are
listed below. The thick-oxide gates sit at 0.72 V (NMOS) and 0.3 V (PMOS) as
planned. The thin-oxide gates are moved so that both devices stay saturated.

=========  =======  ==================  ==================  ===================
variant    devices  NMOS W/L (fingers)  PMOS W/L (fingers)  gates (NMOS / PMOS)
=========  =======  ==================  ==================  ===================
hv_plan    sg13_hv  80/5 um (8)         80/5 um (8)         0.72 / 0.3 V
hv_wide_p  sg13_hv  80/5 um (8)         200/2 um (20)       0.72 / 0.3 V
lv         sg13_lv  80/5 um (8)         80/5 um (8)         0.3 / 0.65 V
=========  =======  ==================  ==================  ===================

``hv_plan`` has the plan's sizes. ``hv_wide_p`` has a PMOS of 400 um2 at
10 nA/um, which reaches gm/ID 21.9 at tt and meets the 400 um2 of the noise
budget. ``lv`` is the thin-oxide comparison.

``.noise`` is run at 1 MHz for each stage. At that frequency the flicker
noise of every device is under 0.4 % of its white noise, read from ``sfl``
and ``sid`` of the same run. At 100 kHz it would be ten times as large for
the devices with a 1/f exponent of 1. Every device is checked to be
saturated.

3.2 Hand value
--------------

The drain noise currents of the two devices add at the shared output, and the
input reaches both gates. With S = 4kT gamma gm for each device, the
input-referred PSDs are

.. code-block:: text

   S_nmos  = 4kT gamma_n / gm_n
   S_reuse = 4kT (gamma_n gm_n + gamma_p gm_p) / (gm_n + gm_p)²

   S_reuse / S_nmos = (gamma_n gm_n + gamma_p gm_p) gm_n
                      / (gamma_n (gm_n + gm_p)²)

With equal noise factors the ratio is gm_n / (gm_n + gm_p), and with equal
transconductances as well it is one half, which is the argument of
High-density neural recording system design, section "Neural recording
channel", equations 1 to 4. The hand value takes gm = (gm/ID) x
2 uA and gamma from the device tables at the device's density, length and
corner, so it is independent of the study's own simulation. The simulated
ratio is the ratio of the two input-referred densities that ngspice prints,
squared. It must agree with the hand value within 10 %.

3.3 Results
-----------

The results are listed below, printed by the command below with its run
folders under ``build/current_reuse``. The hand gm (from the tables) is
followed by the gm of the simulated operating point. The densities are the
ngspice input-referred spectra at 1 MHz.

.. code-block:: sh

   build/venv/bin/python blocks/lna/studies/current_reuse/study.py

=========  ============  =========  =========  ========  ========  =======  =======  =============  =============  =========  ==========  ================  =====
variant    corner        gm_n hand  gm_p hand  gm_n sim  gm_p sim  gamma_n  gamma_p  NMOS-only      reuse          ratio sim  ratio hand  gm_n/(gm_n+gm_p)  error
                         (uS)       (uS)       (uS)      (uS)                        (nV/sqrt(Hz))  (nV/sqrt(Hz))                                           (%)
=========  ============  =========  =========  ========  ========  =======  =======  =============  =============  =========  ==========  ================  =====
hv_plan    tt            40.1       29.7       40.7      29.7      0.76     0.89     17.47          13.80          0.624      0.618       0.575             1.0
hv_plan    ss_hot_low    34.3       25.2       35.0      25.3      0.77     0.91     20.73          16.43          0.628      0.620       0.576             1.3
hv_plan    ff_cold_high  43.5       32.5       44.2      32.5      0.75     0.88     15.91          12.54          0.621      0.615       0.573             1.1
hv_wide_p  tt            40.1       43.8       40.7      44.1      0.76     0.82     17.47          12.42          0.506      0.500       0.478             1.3
hv_wide_p  ss_hot_low    34.3       36.3       35.0      36.4      0.77     0.84     20.73          14.93          0.519      0.510       0.486             1.7
hv_wide_p  ff_cold_high  43.5       48.6       44.2      48.8      0.75     0.81     15.91          11.24          0.499      0.493       0.472             1.4
lv         tt            56.3       44.4       57.1      44.6      0.63     1.28     13.46          12.19          0.820      0.816       0.559             0.5
lv         ss_hot_low    46.9       38.1       47.6      38.2      0.64     1.29     16.22          14.59          0.809      0.804       0.552             0.6
lv         ff_cold_high  62.1       48.2       62.9      48.4      0.62     1.28     12.17          11.07          0.828      0.823       0.563             0.5
=========  ============  =========  =========  ========  ========  =======  =======  =============  =============  =========  ==========  ================  =====

Every simulated ratio agrees with its hand value within 1.7 %. The simulated
NMOS gm is 1.3 to 2.0 % above the table value, because the study's NMOS has
its source above its bulk and a larger drain-source voltage than the
tables.

3.4 Finding
-----------

With the thick-oxide devices the power ratio is near one half only when the
PMOS transconductance matches the NMOS one. The wide PMOS of ``hv_wide_p``
gives 0.50 to 0.52, so the current-reuse stage halves the white noise power
as the reference argues. The plan's 80/5 um PMOS gives 0.62 to 0.63, because it
runs at gm/ID 12.6 to 16.2 and its gm is only 0.74 of the NMOS gm. The kit's
sg13_hv_pmos has the same thermal noise parameter as sg13_hv_nmos (``fnto``
of 1.0). Its noise factor of 0.81 to 0.91 against 0.75 to 0.77 for the NMOS
raises the ratio by only 0.02 to 0.05 above gm_n / (gm_n + gm_p).

With the thin-oxide devices the ratio stays well above one half, at 0.81 to
0.83, against 0.55 to 0.56 for equal noise factors. The kit's sg13_lv_pmos
has ``fnto`` of 1.85 against 1.0 for sg13_lv_nmos, which gives a noise factor
of 1.28 against 0.63, and the PMOS then adds almost as much noise as its gm
removes. The factor of 1.85 against 1.0 quoted by the first review (finding
R4) is this thin-oxide parameter and does not apply to the thick-oxide input
pairs of the plan.

3.5 Planted bug and test
------------------------

``tests/test_current_reuse.py`` runs the study in a temporary folder and
requires every row to agree within 10 %, every device to be saturated and the
flicker share to be under 1 %. It also holds the ranges of section 3.4
(``hv_wide_p`` between 0.45 and 0.55, ``hv_plan`` between 0.58 and 0.66,
``lv`` above 0.75). A study run with a missing value fails.

A second test copies the study, ``tables.py`` and the tables to a temporary
folder and applies ``tests/faults/current_reuse_half_gmp.patch``, a
deliberate test bug. The patched hand value takes gm_p at half the branch
current, as if the two devices split the 2 uA. Run as the test runs it, the
patched study misses on all nine rows and exits with 1. The error is -18.0 to -18.5 % for
``hv_plan``, -23.2 to -24.4 % for ``hv_wide_p`` and -11.3 to -12.1 % for
``lv``. The thin-oxide rows miss by the smallest margin, because with
gamma_p twice gamma_n the ratio is only half as sensitive to gm_p.

The test files took the wall times below in four runs each of
``taskset -c 0,1 build/venv/bin/python -m pytest -q <file>`` on the shared
8-core machine, limited to two cores.

============================  =====  ==============
test file                     tests  time
============================  =====  ==============
tests/test_lna_tables.py      32     0.9 to 1.2 s
tests/test_current_reuse.py   5      1.2 to 1.8 s
tests/test_lna_figures.py     7      0.3 to 0.4 s
============================  =====  ==============

4. Sizing
=========

``blocks/lna/sizing.py`` chooses the amplifier's devices from the tables of
section 1 and the pseudo-resistor table that the study of section 5 writes,
and prints every budget of the plan (section 7.2) beside its limit, at the
three corners of the specification and at the ``ss_cold_low`` crossing.
``make sizing`` (that is,
``build/venv/bin/python blocks/lna/sizing.py --write``) also rewrites the
records in ``blocks/lna/records`` and the schematic parameters in
``blocks/lna/lna_params.spice``. Both are generated files and say so, and a
test compares them with what the sizing gives now. The records are drawn and
signed off with the primitives configuration.

4.1 Model
---------

Each half circuit has an sg13_hv_nmos and an sg13_hv_pmos input device at
2 uA, whose gates are driven through capacitive paths of ratio 100 made of
7 um MIM units. The feedback factor of each path counts the input device's
gate capacitance from the tables. The noise of each device is its white and
flicker spectrum from the tables, weighted by its transconductance and
referred to the input through its path, with the 4kTR noise of the
pseudo-resistors shaped by their gate node. The integrated noise runs from
1 Hz to 10 kHz. NEF uses the noise of the whole band, up to the noise
bandwidth of a first-order roll-off at the low-pass corner, with that
corner as the bandwidth (second review, case 5). The open-loop gain is
gm over gds of the current-reuse stage times that of the second stage, a
pair of sg13_hv_nmos drivers at 0.4 uA a side on their own tail, whose gates
sit 0.58 to 0.77 V above vss so that both input devices stay saturated, with
sg13_lv_pmos loads. The driver and load sizes are those of the OTA's records (section
4.2). The low-pass corner is the loop's crossing with a Miller capacitor of
whole MIM units, and the offset takes the kit's Pelgrom coefficients from
``sg13g2_moshv_mismatch.lib``. The offset is referred to the NMOS gates,
because at DC the pseudo-resistors close the loop through them alone and the
PMOS gates sit on ``vbp``, so the PMOS pair's share is weighted by
gm_p / gm_n.

The gate levels come from replicas, which the sizing simulates with one
ngspice operating point at each column (one thread, run folders under
``build/sizing``). The replica stack is listed below. Each replica runs at
the density of its input device (25 nA/um for the NMOS, 10 nA/um for the
PMOS), and each stands on a self-cascode device whose drop sets the tail
voltage.

==========  ============  =========  ===========================================
device      model         W/L (um)   connection
==========  ============  =========  ===========================================
NMOS        sg13_hv_nmos  4/5        diode on ``vgn``, bulk on vss, 100 nA from
replica                              vdd
NMOS        sg13_hv_nmos  0.7/10     under the replica, gate on ``vgn``
bottom
PMOS        sg13_hv_pmos  10/2       diode on ``vbp``, bulk on its source,
replica                              100 nA sunk at ``vbp``
PMOS top    sg13_hv_pmos  4/10       from vdd to the replica, gate on ``vbp``
==========  ============  =========  ===========================================

The kit tables have the bulk on the source, but the input NMOS has its bulk
on vss. At a fixed current its gate-source voltage therefore rises by
(n - 1) V\ :sub:`SB`, where n is the slope factor. The sizing takes n as
1 / (U\ :sub:`T` gm/ID\ :sub:`max`), from the highest gm/ID of the device's
length in the table, which is the weak-inversion value and an upper bound,
because n falls towards strong inversion. The input source, which is the
NMOS tail voltage h, then follows from h = V(vgn) - V\ :sub:`GS` -
(n - 1) h, that is h = (V(vgn) - V\ :sub:`GS`) / n with V\ :sub:`GS` from the
table. The input PMOS has its bulk on its source, so its tail voltage is
V\ :sub:`DD` - V(vbp) - V\ :sub:`SG` with the table's V\ :sub:`SG`.

4.2 Choices
-----------

The sizing runs 32 candidates: four NMOS and four PMOS input sizes, each with
two capacitive paths or with one path and a coupling capacitor to the PMOS
gates of ten times their capacitance. It keeps those that hold every budget
with the noise at 90 % of its own, and takes the one of the smallest
estimated area. The chosen design is listed below.

==================  ======================================================
part                choice
==================  ======================================================
input NMOS          sg13_hv_nmos 80/5 um (400 um2) at 2 uA
input PMOS          sg13_hv_pmos 200/2 um (400 um2) at 2 uA
second stage        sg13_hv_nmos drivers 64/1 um, sg13_lv_pmos loads
                    16/5 um, 0.4 uA a side
PMOS gates          two capacitive paths of ratio 100
Miller capacitor    120 MIM units a side
pseudo-resistors    two sg13_hv_pmos stages of 0.3/10 um, replica-biased
PMOS gate bias      plain sg13_hv_pmos elements of 0.3/10 um from vbp
MIM units           644 active, 1014 with dummy rings
==================  ======================================================

The two paths and the coupling capacitor need about the same MIM count
(644 against 634 units for these input sizes), and the two paths give
4.46 uVrms at ss_hot_low against 5.00 uVrms at the same estimated area, so
the two paths were taken.
The Miller capacitor is the largest single capacitor. A half circuit's
transconductance of about 84 uS with a feedback factor near 1/112 needs
about 9 pF for a 13 kHz corner. The area estimate of about 117,600 um2
(``build/venv/bin/python blocks/lna/sizing.py``) is well over the
60,000 um2 of the stretch row, which stays unmet. It allows 3000 um2 for
everything but the input pairs and the MIM arrays, while the drawn bias,
second-stage and common-mode cells of the table below take 13,480 um2 (the
``area_um2`` figures of ``signoff run signoff/primitives.toml``).

The matched sets of the OTA other than the input pairs are written from one
table of the bias plan in the sizing, listed below. The reference of 100 nA
at ``ibias`` is copied to both tails, the second-stage tail and the
replicas. The NMOS tail is a fixed 3 uA and a 1 uA part slaved to the
first-stage common-mode loop. A mirror's first letter is its diode, on the
gate net, and every MOS set has one dummy at each end of its rows and a
dummy row above and below a map.

==============  =========  ============  ============  =====================  ==========================================
record          kind       device        unit (um)     units                  nets
==============  =========  ============  ============  =====================  ==========================================
lna_bias_p      mirror     sg13_hv_pmos  2.5/2, ng 2   A 2, B 80, C 2, D 2    g ibias, B tail_p, C vbn, D vgn, s vdd
lna_bias_n      mirror     sg13_hv_nmos  1/2, ng 2     A 2, B 60, C 16, D 2   g vbn, B tail_n, C t2, D vbp, s vss
lna_cm2_tail    pair       sg13_hv_nmos  0.5/2, ng 1   A 2, B 2               A ta, B tb, both gates vbn, s vss
lna_tail_s      mirror     sg13_hv_nmos  0.6/1, ng 2   A 2, B 20              g vcm1, B tail_n, s vss
lna_cm1_mirror  mirror     sg13_hv_pmos  2.5/2, ng 2   A 2, B 2               g s_d, B vcm1, s vdd
lna_drv         pair       sg13_hv_nmos  8/1, ng 2     A 8, B 8               A outp from o1n, B outn from o1p, s t2
lna_load        mirror     sg13_lv_pmos  1/5, ng 2     A 2, B 16, C 16        g vcm2, B outp, C outn, s vdd
lna_cm2_a       pair       sg13_lv_nmos  0.15/10, ng 1 A 2, B 2               A vcmd from outp, B vcm2 from vgn, s ta
lna_cm2_b       pair       sg13_lv_nmos  0.15/10, ng 1 A 2, B 2               A vcmd from outn, B vcm2 from vgn, s tb
lna_cc_p        cap_array  cap_cmim      7/7           A 120                  A top o1n, bottom outp
lna_cc_n        cap_array  cap_cmim      7/7           A 120                  A top o1p, bottom outn
==============  =========  ============  ============  =====================  ==========================================

The multi-letter mirrors are drawn as maps that turn into themselves through
180 degrees, with the diode at the centre: ``lna_bias_p`` as two rows of 43
(20 B, C A D, 20 B and that row reversed), ``lna_bias_n`` as four rows of 20
with C spread through B, ``lna_tail_s`` as two rows of 11 and ``lna_load``
as two rows of ``BCBCBCBCACBCBCBCB``. The pairs are ``ABBA`` rows, and
``lna_drv`` is ``ABBAABBA`` over ``BAABBAAB``. Each Miller array is an 11 by 11 map
with a dummy at its centre, inside a ring of dummy units. Every set was drawn
as given. All eleven cells pass ``make check`` and are clean in DRC and LVS
under ``signoff run signoff/primitives.toml``, whose DRC includes the kit's
latch-up distance for the PMOS rows (LU.a). The NMOS rows are not checked
there. The centre of ``lna_bias_n``, the farthest from its ring, lies
14.6 um from the ring's outer edge (the cell is 29.2 um tall), against the
20 um of LU.b.

4.3 Budgets
-----------

The budgets of the chosen design are listed below, from
``build/venv/bin/python blocks/lna/sizing.py``. Every budget holds.

==================================  ======  =======  ==========  ============  ===========  =========================
budget                              unit    tt       ss_hot_low  ff_cold_high  ss_cold_low  limit
==================================  ======  =======  ==========  ============  ===========  =========================
total current                       uA      5.7      5.7         5.7           5.7          6 or less
open-loop gain                      dB      97.0     96.2        97.2          96.9         75 or more
closed-loop gain error              dB      0.014    0.016       0.014         0.015        0.3 or less
feedback factor, NMOS path          1/      112.4    110.7       114.3         111.4
feedback factor, PMOS path          1/      112.0    110.8       113.6         110.9
input-referred noise                uVrms   3.74     4.46        3.46          \-           6 at ss_hot_low
gate DC shift                       mV      0.000    0.000       0.000         \-           20 or less, three corners
pseudo-resistance                   TOhm    13.1     12.6        11.8          \-           1.93 at ss_hot_low
high-pass corner                    Hz      0.163    0.155       0.201         \-           0.2 at tt, 1 at three
low-pass corner                     kHz     13.3     10.3        15.9          13.0         12 at tt, 8 at all
low-pass corner against tt          1       1.00     0.78        1.20          0.98
phase margin                        deg     89.5     89.5        89.4          89.5         60 or more
output swing a side                 mV      365      225         495           254          150 or more
output swing, replica common mode   mV      318      173         480           139
NMOS gate level                     V       0.767    0.772       0.735         0.835
NMOS replica drop                   mV      150      165         143           147
NMOS input body effect              mV      55.8     66.6        50.9          54.8
NMOS tail headroom                  mV      144      157         137           140          100 or more
PMOS gate level                     V       0.434    0.327       0.580         0.235
PMOS replica drop                   mV      160      187         148           152
PMOS tail headroom                  mV      160      187         148           151          100 or more
offset, 3 sigma                     mV      1.82     1.80        1.83          1.83         3 or less
NEF                                 1       3.47     3.71        3.36          \-           3 (stretch)
==================================  ======  =======  ==========  ============  ===========  =========================

Both tails keep more than 100 mV at every column. The NMOS tail is lowest at
ff_cold_high (137 mV) and the PMOS tail at ff_cold_high (148 mV). Without the
body-effect term the NMOS figure would be V(vgn) - V\ :sub:`GS`, 51 to 67 mV
higher. The pseudo-resistor table holds no ss 0 C row (section 5.8), so the
rows that depend on the element (noise, gate shift, resistance, high-pass
corner and NEF) are printed as a dash at ``ss_cold_low`` and their limits
are held at the three corners of the specification. The element noise is
1.1 to 4.6 % of the integrated noise at those corners, so it cannot be left
out.

The output common-mode loop holds the outputs at the NMOS replica level
rather than at the planned 0.72 V. The row ``output swing a side`` keeps the
plan's 0.72 V, and the row below it takes V(vgn) instead. At ss_cold_low,
where V(vgn) is 0.835 V, the load leaves 139 mV above the common mode,
under the 150 mV of the swing budget. This row has no limit in the sizing
and is an open item of the bias plan.

At the fast and hot crossing (ff 85 C, cap bcs) the high-pass corner is
0.232 Hz against the 1 Hz row. The low-pass corner falls to 0.78 of its tt
value at ss_hot_low, close to the 0.77 that the plan's reasoning gives
(design review R7). The gate shift is 5.0 pV at tt, 4.7 pV at ss_hot_low and
2.8 pV at ff_cold_high, printed as 4.991e-09, 4.653e-09 and 2.829e-09 mV. The
kit models no gate current for the thick-oxide inputs, so the shift is the
current into the gate-side end of the replica-biased sg13_hv_pmos element, as
its element table lists it (3.8e-25, 3.7e-25 and 2.4e-25 A), times the
element's resistance.

4.4 Tests
---------

``tests/test_sizing.py`` compares each kind of figure once with a hand value
or a second simulation: the input NMOS transconductance with an ngspice
operating point of the device (within 5 %), the white noise density with
4kT gamma / gm, the flicker integral, the MIM unit with the kit's area and
edge terms, the high-pass and low-pass corners and the feedback factor with
their formulas from the tables' values, the gate shift, and the offset with
the threshold terms alone. A value just past each limit is flagged, a small
input device misses the noise budget, a weak pseudo-resistor misses at
ss_hot_low, and a plain thin-oxide element misses at the fast and hot
crossing. A missing or garbled pseudo-resistor table, a missing device table
and a missing kit file each fail.

The tail headroom is tested as follows. The hand calculation of the body
effect is at tt for sg13_hv_nmos at 5 um, where gm/ID peaks at 27.8495 /V.
With U\ :sub:`T` = 25.865 mV at 300.15 K, n = 1 / (0.025865 x 27.8495) =
1.38826, and a source 150 mV above the bulk raises V\ :sub:`GS` by
0.38826 x 150 mV = 58.24 mV. A gate at 0.767 V over the table's 0.56778 V
then gives h = 0.19922 V / 1.38826 = 143.5 mV. Replica levels that leave
99.9 mV on either tail miss at each of the four columns, and levels that
leave 100.1 mV hold. In a second simulation each input device alone at
2 uA, with its gate at the simulated replica level and its drain at 0.5 V,
gives the tail voltages below.

============  ===============  ==============  ===============  ==============
column        NMOS tail, sim   NMOS, sizing    PMOS tail, sim   PMOS, sizing
============  ===============  ==============  ===============  ==============
tt            150.7 mV         143.6 mV        160.7 mV         160.1 mV
ss_hot_low    165.1 mV         156.7 mV        187.2 mV         186.6 mV
ff_cold_high  143.9 mV         137.2 mV        148.2 mV         147.8 mV
ss_cold_low   147.5 mV         140.4 mV        151.9 mV         151.3 mV
============  ===============  ==============  ===============  ==============

The test requires the simulated NMOS tail to lie 0 to 15 mV above the
sizing's figure and the PMOS tail within 5 mV. The simulated rise of the
NMOS gate-source voltage over the table's value is 44 to 58 mV, and the
body-effect term at the simulated source is 20 to 21 % above it, under the
30 % that the test allows. The slope factor takes the highest gm/ID of a
table in either order of its rows. A replica run without one of its levels,
with a garbled level or without ngspice on the path fails, and so does a
design without replica levels and a column without an element value.

The OTA's sets are checked against the bias plan. The mirror ratios give
the 4 uA PMOS tail, 3 uA and 1 uA for the NMOS tail, the 0.8 uA second-stage
tail and 0.4 uA in each load. Every set is written with the pins of its
nets, every mirror map turns into itself with the diode at its centre, and
the centre of every MOS map lies within the kit's latch-up distance of its
ring by the drawn-size estimate that the sizing takes for the input maps. A Miller capacitor count
that differs from the sizing's and an 8 um driver unit under a kit maximum
of 4 um each fail. The test file (124 tests) took 2.7 to 2.9 s in four runs
under ``taskset -c 0,1 build/venv/bin/python -m pytest -q
tests/test_sizing.py``.

5. Pseudo-resistor study
========================

The DC path across each feedback capacitor of the amplifier is a
pseudo-resistor element of two series PMOS stages from end a, the amplifier
output, to end b, the OTA gate node. In the plain element the gate of each
stage is tied to its outer end, so stage 1 has gate, source and well on a and
stage 2 has gate and source on b. This is the usual back-to-back pair of
diode-connected devices, and at zero bias both stages sit at zero gate-source
voltage. Both wells are tied to end a. In the replica-biased element the gates
of both stages are driven from a replica loop instead, which sets their
gate-source voltage from a fixed current (section 5.6).

Both elements are swept at four corners. Every resistance is compared with a
hand value or a second simulation, and the high-pass corner is given with one
and with two 7 um MIM units as the feedback capacitor (75 fF and 150 fF). The
study runs ngspice directly on the kit's models and is not part of sign-off.

5.1 Hand value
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

5.2 Method
----------

The study runs three plain ngspice decks from ``blocks/lna/studies/pseudo_res``
at the corners listed below. The supply enters only the replica deck.

Table 5.1. Corners

=======  ===========  ===========  ========  =======  ===========================================
corner   MOS section  cap section  temp (C)  vdd (V)  corner or crossing of the specification
=======  ===========  ===========  ========  =======  ===========================================
tt 27 C  mos_tt       cap_typ      27        1.2      tt
ss 85 C  mos_ss       cap_wcs      85        1.08     ss_hot_low
ff 0 C   mos_ff       cap_bcs      0         1.32     ff_cold_high
ff 85 C  mos_ff       cap_bcs      85        1.08     fast and hot at low supply, small capacitors
=======  ===========  ===========  ========  =======  ===========================================

The decks are listed below.

Table 5.2. Decks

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
  gate current of table 5.8.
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

5.3 Plain element
-----------------

The resistance of the plain element at zero bias is listed below with the hand
value of section 5.1, the channel-only estimate 2 U\ :sub:`T` / I\ :sub:`sat`,
the element with its well on a quiet node and the fall from tt 27 C. A stage
is named by its device (lv for sg13_lv_pmos, hv for sg13_hv_pmos) and its w/l
in um.

Table 5.3. Plain element at zero bias (element.sp, device.sp)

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

5.4 Two stages against one
--------------------------

The DC chord over +-5 mV around zero bias is listed below for one stage and
for two, with their ratio and the ratio of their hand values. At 27 C and 0 C
the junctions carry little, and two stages give 1.97 to 2.02 times the
resistance of one. At 85 C the junction at b lies across both elements, so the
ratio falls to between 1.40 and 2.01, and it agrees with the hand ratio within
1.1 %. Two stages written as one device line with a multiplier would instead
give a ratio of 0.5.

Table 5.4. Two stages against one (element.sp)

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

5.5 High-pass corner
--------------------

The feedback capacitor is one or two MIM units of 7 um by 7 um. The
capacitance of one unit at each corner is listed below, simulated with the
corner's cap section and computed from the section's area term and the
model's fixed edge term of 40 aF/um.

Table 5.5. MIM unit (element.sp)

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

Table 5.6. High-pass corner (element.sp, replica.sp)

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

5.6 Replica-biased element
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

Table 5.7. Replica-biased element (replica.sp, device.sp)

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

Table 5.8. Gate current into end b (replica.sp)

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

5.7 Budget and high-pass row
----------------------------

The resistance of each element at ss 85 C and its high-pass corner at ff 85 C
with cap_bcs are listed below against the budget of 1.93 TOhm and the 1 Hz
row.

Table 5.9. Budget and high-pass row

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

5.8 Recommended element and bias
--------------------------------

The element and bias recommended for the sizing code are listed below.

Table 5.10. Recommended element and bias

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
the plan), so this recommendation is a change of the plan and is recorded as finding D2
of the design review record. The loop was run at 0.72 V only. At the 0.3 V level of the
PMOS gate path the replica drain would have to sit 0.61 to 0.64 V below the
replica node, its source-drain voltage at 27 C and 0 C, which is below vss,
so that path needs another level shift. The amplifier sizing takes the
plain thick-oxide element there instead, whose corner sees the whole
capacitance of the PMOS path (section 4). The
study writes the element table ``blocks/lna/tables/pseudo_res.csv`` that the
sizing reads, with ``build/venv/bin/python blocks/lna/studies/pseudo_res/study.py
--table``. The study holds both ends of the element at one level. The element
under the output swing, its noise, mismatch, the other crossings (ss 0 C among
them) and extracted diffusions were not run.

5.9 Test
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
missing ngspice on the path each fail. A missing ngspice also fails every
study test, with a message that names it. With the hand conductance doubled by a one-off
script, all 16 plain points fell outside the tolerance. The test file
(20 tests) took 4.3 s under
``taskset -c 0,1 build/venv/bin/python -m pytest -q tests/test_pseudo_res_study.py``.

6. Gate shift under the swing
=============================

Each NMOS-path DC path runs from the OTA gate node gn, which is high
impedance, to the opposite output out, which is low impedance. It is an element
of eight series sg13_hv_pmos stages of 0.3/10 um in two cells of four stages,
each in its own n-well. The output half (``lna_pr_no``, stages 1 to 4 from out)
has its gates on gpo, which a pass switch ties to out in operation, and its well
on out. The gate half (``lna_pr_ng``, stages 5 to 8) has its gates on gpg, which
is tied to vgn in operation, and its well on vgn, the OTA's replica of the NMOS
gate level. Each cell has one dummy at each end of each element with every
terminal on the end net, so the vgn well holds extra diffusions on gn and on the
middle net prm, and the output well holds extra diffusions on prm and on out.
There is no reset switch across the element. The reset pulls gpo and gpg to vss
through NMOS devices whose leakage reaches out or vgn through the pass switch,
not gn, so the study leaves the reset out.

A 5 mVpp input at 10 Hz swings each output by 125 mV. The output common mode
sits above vgn by the offset of the common-mode loop, so out = vgn + offset +
0.125 V sin(theta) and gn = vgn + s. The gate shift s is the level at which the
element and its dummies pass no current into gn over one cycle. Two figures are
given, gn less the output common mode (the DC drop across the element, which
sign-off holds) and gn less vgn. The replica-biased element of section 5.6 is
run beside it as the old element, two stages with both gates on vpr (vgn plus
the replica loop's lift) and both wells on out, at zero offset as in the design
review. The study runs ngspice directly on the kit's models.
``bench.py`` carries the new element's figure into sign-off (section 6.8).

6.1 Hand values
---------------

One stage at zero bias is checked against R = U\ :sub:`T` / I\ :sub:`sat` of
section 5.1. The slope factor n is taken from the saturation current of one
stage at gate planes 5 mV either side of zero.

In weak inversion the stages of one half share their gate and well, so the half
acts as one stage of a quarter of the stage current I\ :sub:`sat`. With every
voltage in units of U\ :sub:`T` against vgn, out at v, gn at s and the gate half
lifted by d against the output half, the current from out into gn is given
below. The lift stands for a threshold of the gate half that is d larger in
magnitude.

.. code-block:: text

   I = (I_sat / 4) k (e^v - e^s) / (1 + k e^v),    k = exp(-d / n)

With d = 0 and no offset this is (I\ :sub:`sat` / 4) tanh(v / 2), which is odd in
v, so gn stays on vgn. To first order in the offset o, in s and in d, with
v = o + V sin(theta), R the element's resistance from gn to out and
R\ :sub:`sh` the shunt from gn to vgn that the diffusions add, the mean
current and the shift are as follows.

.. code-block:: text

   <I>     = ((1 - T) o + T d / n - s) / R - s / R_sh,   T = <tanh^2(V sin(theta) / 2 U_T)>
   s       = ((1 - T) o + T d / n) / (1 + R / R_sh)

Without a swing gn follows the output common mode (s = o). Under the swing the
gate half, referred to vgn, takes over a share T of the offset, so gn ends up
about T o below the output common mode. At 125 mV, T is 0.74 at 0 C, 0.71 at
27 C and 0.65 at 85 C. The gate half's gate sits on vgn, not on gn, so a body
term in s, which a gate on gn would add to k, is absent.

The approximation leaves out the diffusions. The kit's PMOS subcircuit has no
substrate terminal, so turning the element end for end and moving every
potential by -v maps it onto itself with the swing reversed, the vgn well
taking the place of out. At zero offset and zero shift the mean current into gn
is therefore exactly minus the mean current into the vgn well, which the
diffusions of the gate half and of its dummies draw (table 6.9).

6.2 Method
----------

Every figure comes from tables of one stage device with every terminal driven,
at the MOS sections below. They cover the three corners of the amplifier's
sign-off configuration and every crossing of its crossings configuration. The
element depends on the corner's offset, and the cap section sets the MIM unit of
table 5.5 for the high-pass corner.

Table 6.1. Sections

=======  ===========  ========  =================================================
section  MOS section  temp (C)  corners and crossings
=======  ===========  ========  =================================================
tt 27 C  mos_tt       27        tt
ss 85 C  mos_ss       85        ss_hot_low, ss_hot_low_bcs
ff 0 C   mos_ff       0         ff_cold_high, ff_cold_high_wcs
ss 0 C   mos_ss       0         ss_cold_low, ss_cold_high
ff 85 C  mos_ff       85        ff_hot_low
=======  ===========  ========  =================================================

The offset of each corner (``OFFSET`` in ``shift.py``) is vcm_mv less vgn_mv of
the amplifier's ``op`` bench on the schematic, from
``signoff sim signoff/lna_crossings.toml op --corner NAME --schematic``. The
values are listed below.

Table 6.2. Output common mode above vgn (op bench)

================  ===========
corner            offset (mV)
================  ===========
tt                6.73
ss_hot_low        5.83
ff_cold_high      7.59
ss_cold_low       5.75
ss_cold_high      6.57
ff_hot_low        7.10
ss_hot_low_bcs    5.83
ff_cold_high_wcs  7.59
================  ===========

The decks in ``blocks/lna/studies/gate_shift`` are listed below.

Table 6.3. Decks

=============  ================================================================================
deck           content
=============  ================================================================================
table.sp       drain and source of one device bank per gate plane swept together from -0.24 to
               +0.24 V against the well in 5 mV steps, currents into drain, source and gate
tie.sp         one dummy bank with drain, gate and source on one net, swept from -0.3 to +0.3 V
               against the well in 5 mV steps
instance.sp    one stage device with m = 1 and with m = 100, drain 20 mV either side of source
transient.sp   the element or the old element for 300 s under the swing, gn floating
=============  ================================================================================

Every gate of the element sits on its own well, so the element's gate planes lie
5 mV apart over +-10 mV against the well, which covers a lift of 5 mV. The old
element's planes lie 10 mV apart over its lift +-125 mV, with the lift from
``replica.sp`` of section 5. A tensor-product cubic B-spline through each table
gives the currents and their slopes. The kit's model resolves a dummy's junction
current to about 1e-18 A, so the dummy table is fitted by least squares to a
cubic spline with knots 25 mV apart. A dummy current that falls by more than
2e-17 A between samples is a sweep point that failed, and it stops the study.

The decks rely on three settings that are not the usual ones.

- The table decks hold the well at 0 V, because at 0.72 V double precision does
  not resolve the femtovolt drop across the kit's series resistance
  (``rsw1``). The stage tables run with an abstol of 1e-19 A, the dummy table
  with an abstol of 1e-19 A and a reltol of 1e-6, with which it had no failed
  point at any section. The transient runs at 0.72 V with an abstol of 1e-15 A.
- Every device is a bank of 100 copies and every figure is scaled back to one.
  This hides a drain-source conductance of 1 fS per instance that the kit's
  model, as ngspice 45 runs it, adds whatever the multiplier and the gmin
  option (table 6.5). At ss 0 C that is more than the stage's own conductance,
  so a deck of the amplifier's cells, whose stages have m = 1, reads the element
  there at less than half of the study's resistance.
- In the transient vpr of the old element is driven through 1 MOhm, because
  through an ideal source its gate-capacitance current stops the transient with
  a timestep too small. The resistor carries no DC current.

The element is solved as a chain by Newton's method on the interpolated tables,
at 64 points over one cycle, with the dummies at prm in the Newton system and
those at gn and out in the terminal currents. Each step is clipped at 20 mV, the
solution is taken at a step below 1 nV, and a chain that has not converged after
100 steps, or whose solution leaves a table, stops the study. R and
R\ :sub:`sh` are taken with out and gn at the offset, 0.2 mV either side. The
shift is the zero of the mean current into gn, found by 30 halvings of the
offset +-40 mV (+-80 mV about zero for the old element). A bracket without a
change of sign stops the study.

The transient is run at ff 85 C, the section of ff_hot_low. out is
0.72 V + 7.10 mV + 0.125 V sin(2 pi 10 Hz t) for the new element (0.72 V +
0.125 V sin for the old one), vgn is 0.72 V, and gn floats on 7.6 pF to vgn. The
run starts from gn = vgn and lasts 300 s with a largest step of 5 ms. The means
of gn - vgn over 190 to 200 s, 240 to 250 s and 290 to 300 s give the settled
level, the drift taken to fall geometrically. The settled level must agree with
the study's gn - vgn within 1 mV or 5 % of it, whichever is larger.

Every run has its own folder (``build/gate_shift_study/SECTION/TABLE``, the
transients and the replica runs beside them) with the deck, a generated
``bench.inc`` and a copy of the kit's ``.spiceinit``. ngspice runs with
``PDK=ihp-sg13g2`` and ``set num_threads=1``, two runs at a time. A run stops the
study when ngspice exits non-zero, prints an error, a timestep too small or an
aborted analysis, runs at another temperature, leaves a figure out or prints it
twice, or writes a raw file of the wrong size or with a value that is not
finite. The tables below were printed by the command below, with ngspice 45 and
the kit under ``$PDK_ROOT``, from the records ``lna_pr_no.toml`` and
``lna_pr_ng.toml`` (four stages of hv 0.3/10 a half, one dummy at each end). It
took 325 s, most of it in the new element's transient, and exited with 1, with
the one miss of section 6.3. It exits with 0 when every check holds and with 2
when a run fails. ``--no-transient`` leaves both transients out.

.. code-block:: sh

   taskset -c 0,1 build/venv/bin/python blocks/lna/studies/gate_shift/study.py

6.3 One stage at zero bias
--------------------------

The current of one stage with 0.1 V and 0.2 V across it, its resistance at zero
bias, the hand value from the current at 0.2 V and the slope factor are listed
below.

Table 6.4. One stage at zero bias (table.sp)

=======  ===============  ===============  ==================  ================  ========  =====
section  I at 0.1 V (fA)  I at 0.2 V (fA)  R one stage (TOhm)  U_T/I_sat (TOhm)  diff (%)  n
=======  ===============  ===============  ==================  ================  ========  =====
tt 27 C  0.5731           0.5774           44.09               44.8              -1.6      1.707
ss 85 C  16.06            16.4             1.846               1.881             -1.9      1.777
ff 0 C   0.1491           0.1505           155.3               156.4             -0.7      1.674
ss 0 C   0.01778          0.01882          1355                1250              +8.3      1.925
ff 85 C  79.56            81.23            0.3727              0.3799            -1.9      1.703
=======  ===============  ===============  ==================  ================  ========  =====

The resistance agrees with the hand value within 1.9 % at four sections. At
ss 0 C it is 8.3 % above the hand value, outside the study's 5 %, because there
the current still rises with the drain voltage (by 5.9 % from 0.1 V to 0.2 V
against 0.7 % at tt 27 C), so the current at 0.2 V overstates the forward
current at zero bias. This is the study's one miss.

The drain-source chord of one stage device over +-20 mV is listed below as one
instance and as a device of a bank of 100.

Table 6.5. One instance and a bank (instance.sp)

=======  ==========  ======================  ===============  ==================
section  m = 1 (fS)  m = 100, a device (fS)  difference (fS)  1/R one stage (fS)
=======  ==========  ======================  ===============  ==================
tt 27 C  25.99       25                      0.99             22.68
ss 85 C  581.4       580.4                   0.99             541.7
ff 0 C   8.229       7.239                   0.99             6.438
ss 0 C   1.819       0.829                   0.99             0.7382
ff 85 C  2875        2874                    0.99             2683
=======  ==========  ======================  ===============  ==================

The difference is 0.99 fS at every section, which is 1 fS per instance less the
0.01 fS that each device of the bank keeps.

6.4 Gate shift
--------------

The figures of the element at every corner and crossing are listed below, with
the high-pass corner 1 / (2 pi R C\ :sub:`f`) for one MIM unit of the corner's
cap section (74.6, 82.0 and 67.3 fF for typ, wcs and bcs). The hand column is
gn - vgn at offset 0 plus the offset term of section 6.1.

Table 6.6. Element at 125 mV a side

================  =======  ===  =======  ===========  =========  ============  ========  =============  =============  =========  ================
corner            section  cap  vdd (V)  offset (mV)  R (TOhm)   shunt (TOhm)  fHP (Hz)  gn - out (mV)  gn - vgn (mV)  hand (mV)  at offset 0 (mV)
================  =======  ===  =======  ===========  =========  ============  ========  =============  =============  =========  ================
tt                tt 27 C  typ  1.2      6.73         330.1      422.4         0.00646   -3.04          +3.69          +3.50      +2.39
ss_hot_low        ss 85 C  wcs  1.08     5.83         25.39      2.071         0.0764    -4.03          +1.80          +1.67      +1.51
ff_cold_high      ff 0 C   bcs  1.32     7.59         1081       8456          0.00219   -5.30          +2.29          +2.21      +0.47
ss_cold_low       ss 0 C   wcs  1.08     5.75         1.037e+04  1.033e+04     0.000187  -2.28          +3.47          +3.20      +2.43
ss_cold_high      ss 0 C   wcs  1.32     6.57         1.022e+04  1.006e+04     0.00019   -2.95          +3.62          +3.32      +2.43
ff_hot_low        ff 85 C  bcs  1.08     7.10         3.171      1.309         0.746     -3.35          +3.75          +3.50      +2.74
ss_hot_low_bcs    ss 85 C  bcs  1.08     5.83         25.39      2.071         0.0931    -4.03          +1.80          +1.67      +1.51
ff_cold_high_wcs  ff 0 C   wcs  1.32     7.59         1081       8456          0.0018    -5.30          +2.29          +2.21      +0.47
================  =======  ===  =======  ===========  =========  ============  ========  =============  =============  =========  ================

gn sits 2.3 to 5.3 mV below the output common mode at every corner and crossing
(the largest at ff 0 C), against the 20 mV budget, and 1.8 to 3.8 mV above vgn.
At offset 0, gn sits 0.47 to 2.74 mV above vgn. The offset term agrees with the
hand value within 0.3 mV. The element holds 1.93 TOhm at ss 85 C with cap wcs
(25.4 TOhm) and the 1 Hz row at ff 85 C with cap bcs (0.746 Hz). At 85 C the
shunt from gn to vgn is below R, because the gate half's diffusions and the
dummy on gn lie in the vgn well.

The old element at the same points is listed below.

Table 6.7. Old element at 125 mV a side, offset 0

================  ========  ========  ========  ==========
corner            lift (V)  R (TOhm)  fHP (Hz)  shift (mV)
================  ========  ========  ========  ==========
tt                -0.083    13.09     0.163     +18.77
ss_hot_low        +0.411    12.55     0.155     -38.66
ff_cold_high      -0.125    11.77     0.201     +23.92
ss_cold_low       -0.215    11.84     0.164     +21.61
ss_cold_high      -0.215    11.84     0.164     +21.61
ff_hot_low        +0.321    10.18     0.232     -35.65
ss_hot_low_bcs    +0.411    12.55     0.188     -38.66
ff_cold_high_wcs  -0.125    11.77     0.165     +23.92
================  ========  ========  ========  ==========

Its shift is compared below with the settled shift of the design review
(finding C2).

Table 6.8. Old element against the design review

=======  ==============  ===========  =========
section  old shift (mV)  review (mV)  diff (mV)
=======  ==============  ===========  =========
tt 27 C  +18.77          +18.70       +0.07
ss 85 C  -38.66          -38.70       +0.04
ff 0 C   +23.92          +23.70       +0.22
ff 85 C  -35.65          -35.60       -0.05
=======  ==============  ===========  =========

The study reproduces the review within 0.22 mV, against the 3 mV that it allows.

6.5 Gate half lifted
--------------------

gn less the output common mode of the matched element, with the gate half lifted
by 1 mV and 5 mV, the change at 5 mV and its hand value from section 6.1 are
listed below, each at the corner's offset.

Table 6.9. Gate half lifted against the output half

================  ============  ====================  ====================  ====================  =========
corner            matched (mV)  gate half +1 mV (mV)  gate half +5 mV (mV)  change at +5 mV (mV)  hand (mV)
================  ============  ====================  ====================  ====================  =========
tt                -3.04         -2.82                 -1.99                 +1.05                 +1.20
ss_hot_low        -4.03         -4.04                 -4.10                 -0.08                 +0.14
ff_cold_high      -5.30         -4.91                 -3.35                 +1.95                 +1.97
ss_cold_low       -2.28         -2.09                 -1.40                 +0.88                 +1.01
ss_cold_high      -2.95         -2.77                 -2.07                 +0.88                 +1.01
ff_hot_low        -3.35         -3.28                 -3.03                 +0.32                 +0.58
ss_hot_low_bcs    -4.03         -4.04                 -4.10                 -0.08                 +0.14
ff_cold_high_wcs  -5.30         -4.91                 -3.35                 +1.95                 +1.97
================  ============  ====================  ====================  ====================  =========

A 5 mV lift moves gn by 1.95 mV at ff 0 C, 1.05 mV at tt and -0.08 mV at ss 85 C.
At 0 C and 27 C the change agrees with the hand value within 15 %. At 85 C the
hand value reads high, because the diffusions, which it leaves out, carry much
of the element's current there.

6.6 Where the matched element rectifies
---------------------------------------

The mean currents into gn and into vgn at zero offset and zero shift, the shift
of the element, the shift without its dummies and the shift with the gate half's
gate and well on gn (no dummies) are listed below.

Table 6.10. Sources of the matched element's shift at offset 0

=======  =================  ==================  ============  ===============  ====================
section  into gn at 0 (aA)  into vgn at 0 (aA)  element (mV)  no dummies (mV)  gate half on gn (mV)
=======  =================  ==================  ============  ===============  ====================
tt 27 C  +11.44             -11.44              +2.39         +1.42            +0.00
ss 85 C  +709.5             -709.5              +1.51         +1.39            -0.00
ff 0 C   +0.4193            -0.4194             +0.47         +0.33            -0.00
ss 0 C   +0.4176            -0.4176             +2.43         +1.59            -0.00
ff 85 C  +2603              -2603               +2.74         +1.97            +0.00
=======  =================  ==================  ============  ===============  ====================

The currents into gn and into vgn cancel, as section 6.1 requires. The current
into vgn is negative at every section, so over the cycle the diffusions in the
vgn well draw more reverse current than they return in forward current, and it
reaches gn. The dummies at prm and gn add 0.1 to 1.0 mV. With the gate half on
gn the element does not rectify. At tt and 0 C the rectified current is 0.4 to
11 aA, within a few times the 1e-18 A to which the kit's model resolves one
device's junction current, so these shifts carry that uncertainty.

6.7 Transient
-------------

The means of gn - vgn in the three windows of the 300 s transient, the settled
level, the study's shift and their difference are listed below.

Table 6.11. Transient at ff 85 C (transient.sp)

=======  ==========  ==============  ==============  ==============  ============  ==========  =========  ==============
element  corner      190-200 s (mV)  240-250 s (mV)  290-300 s (mV)  settled (mV)  study (mV)  diff (mV)  tolerance (mV)
=======  ==========  ==============  ==============  ==============  ============  ==========  =========  ==============
new      ff_hot_low  +4.088          +4.089          +4.088          +4.088        +3.751      +0.337     1.00
old      ff_hot_low  -34.899         -35.362         -35.547         -35.670       -35.647     -0.023     1.78
=======  ==========  ==============  ==============  ==============  ============  ==========  =========  ==============

Both transients ran. The new element had settled by 200 s and agrees with the
study within 0.34 mV, inside the 1 mV tolerance. The old element still drifted
by 0.19 mV over the last 50 s, and its settled level agrees with the study within
0.023 mV.

6.8 Sign-off bench
------------------

``blocks/lna/studies/gate_shift/bench.py`` is the ``command`` bench
``gate_swing`` of the amplifier's sign-off configuration, with ``cell = "lna"``.
It runs once a corner and reads the settings listed below.

Table 6.12. Bench settings

==================  ================================================================
setting             use
==================  ================================================================
SIGNOFF_CORNER      corner name, which selects the offset of table 6.2
SIGNOFF_PROCESS     checked against the MOS section that the header loads
SIGNOFF_TEMP        checked against the temperature of every table run
SIGNOFF_HEADER      included in every table deck for the models and temperature
SIGNOFF_NETLIST     included in every table deck beside the header
SIGNOFF_DIR         run folders, below ``gate_swing``
==================  ================================================================

It builds the stage and dummy tables of section 6.2 at its corner, takes the
device, w, l, stages and dummies of each half from ``lna_pr_no.toml`` and
``lna_pr_ng.toml``, and prints the magnitude of gn less the output common mode
as ``rectified_mv = VALUE``. The row ``gate_shift_swing`` holds it at 20 mV. The
bench exits with 2 when a setting, a record, a record key or the corner's offset
is missing or garbled, when a run fails or when the bisection finds no zero. The
figures on the schematic, from
``signoff sim signoff/lna.toml gate_swing --corner CORNER --schematic``, are
listed below. They equal gn - out of table 6.6.

Table 6.13. Bench figures

============  ==================  ========
corner        rectified_mv (mV)   time (s)
============  ==================  ========
tt            3.0377              1.9
ss_hot_low    4.0257              2.2
ff_cold_high  5.2994              1.8
============  ==================  ========

6.9 Test
--------

``tests/test_gate_shift.py`` builds the stage and dummy tables at tt 27 C below
pytest's temporary folder and checks the following.

- One stage's resistance at zero bias agrees with U\ :sub:`T` / I\ :sub:`sat`
  within 5 %.
- At zero offset and zero shift the mean currents into gn and into vgn cancel
  within 0.1 % (the mirror argument of section 6.1).
- The matched element at zero offset holds gn within 0.5 mV of vgn, which the
  weak-inversion form without junctions gives as zero. This case fails with
  2.39 mV (section 6.6) and is listed as a miss.
- At zero offset the shift is the current into gn times R in parallel with
  R\ :sub:`sh` within 10 %.
- An element whose gate half has its gate and well on gn shifts gn by less than
  0.01 mV.
- The tt offset and a lift of +5 mV and -5 mV of the gate half change the shift
  by their hand values of section 6.1 within 20 %.
- The spline reproduces a cubic, a query outside a table fails, a dummy beyond
  the chain fails, the bisection finds a zero of either slope and fails on a
  bracket without one, and the settling extrapolation is exact for a geometric
  drift.
- The checks of the study miss just past 5 %, 3 mV and the transient tolerance,
  in both directions, and hold just inside.
- The bench prints the drop of its corner, and fails without a record, on a
  garbled record or one without a key, without its settings, at a corner
  without an offset and on a header of another process.

A missing, truncated or garbled raw file, a raw file without a vector or with a
value that is not finite, a sweep off the table grid or the dummy axis, a dummy
sweep with a failed point, an ngspice error, a run at another temperature, a
figure printed twice, empty or not a number, and a missing ngspice each fail.
The test file (51 tests) took 5 s under
``taskset -c 0,1 build/venv/bin/python -m pytest -q tests/test_gate_shift.py``
with 50 passing and the listed miss failing.
