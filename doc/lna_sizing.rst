=========================
licmatch amplifier sizing
=========================

The devices of the neural recording amplifier (``lna``) are sized from tables
that ngspice writes from the kit's PSP models for the four MOS devices of
IHP SG13G2 at the three corners of the ``lna`` specification. The input stage
is the current-reuse stage of the plan (section 7.1), with sg13_hv_nmos and
sg13_hv_pmos input devices at 2 uA each per half circuit. Its noise advantage
over an NMOS-only stage at the same current is measured in section 3 and
compared with a hand value taken from the tables. The noise and power
efficiency factors are computed by ``blocks/lna/figures.py`` as given in
section 2.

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

The corners are listed below. They are the corners of
``signoff/lna.limits.toml``, with the MOS sections of ``cornerMOSlv.lib`` and
``cornerMOShv.lib``.

============  ===========  ===========  ==========
corner        MOS section  temperature  supply
============  ===========  ===========  ==========
tt            mos_tt       27 C         1.2 V
ss_hot_low    mos_ss       85 C         1.08 V
ff_cold_high  mos_ff       0 C          1.32 V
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
column ``vdsat`` marks these rows (98 of 837 rows have ``vdsat`` at or above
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

The tables are the twelve files ``blocks/lna/tables/<device>_<corner>.csv``,
837 rows and 101 kB in all. Each begins with comment lines that name the
generator and its command, the model section, the bias and the units. They
are written by the command below, which runs at most three ngspice processes
at a time, one thread each, every job in its own run folder under
``build/tables``. The kit's ``.spiceinit`` is copied beside every deck and
``PDK`` is set to ``ihp-sg13g2``.

.. code-block:: sh

   build/venv/bin/python blocks/lna/tables.py

A full generation took 1.0 to 1.5 s on the shared 8-core machine and 1.4 to
2.1 s wall time in four runs under ``taskset -c 0,1``, the spread following
the load of the machine. Repeated generations gave byte-identical files.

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

``tests/test_lna_tables.py`` loads all twelve tables and checks their first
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
The test skips only the ngspice steps, and only when ``ngspice`` is not
installed.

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
tests/test_lna_tables.py      28     0.9 to 1.6 s
tests/test_current_reuse.py   5      1.2 to 1.8 s
tests/test_lna_figures.py     7      0.3 to 0.4 s
============================  =====  ==============

4. Sizing
=========

``blocks/lna/sizing.py`` chooses the amplifier's devices from the tables of
section 1 and the pseudo-resistor table that the study of the primitives
datasheet (section 3) writes, and prints every budget of the plan (section
7.2) at the three corners beside its limit. ``make sizing`` (that is,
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
gm over gds of the current-reuse stage times that of a class-A stage with an
sg13_hv_nmos driver, whose gate sits near 0.5 V so that both input devices
stay saturated. The low-pass corner is the loop's crossing with a Miller
capacitor of whole MIM units, and the offset takes the kit's Pelgrom
coefficients from ``sg13g2_moshv_mismatch.lib``.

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
second stage        sg13_hv_nmos driver 4/1 um, sg13_lv_pmos load 2/5 um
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
about 9 pF for a 13 kHz corner. The area estimate of 106,000 um2 is well
over the 60,000 um2 of the stretch row, which stays unmet.

The pseudo-resistors are thick-oxide devices, although the plan names
sg13_lv_pmos (the plan, section 7.1). The study in the primitives datasheet
(section 3) shows that no thin-oxide element, plain or replica-biased, holds
1.93 TOhm at ss 85 C, because the junction of its diffusions caps it near
1 TOhm, and that its gate current shifts a floating gate node by up to
433 mV. The replica-biased thick-oxide element gives 10.2 to 13.1 TOhm at
every corner and the fast and hot crossing.

4.3 Budgets
-----------

The budgets of the chosen design are listed below, from
``build/venv/bin/python blocks/lna/sizing.py``. Every budget holds.

==================================  ======  =======  ==========  ============  ====================
budget                              unit    tt       ss_hot_low  ff_cold_high  limit
==================================  ======  =======  ==========  ============  ====================
total current                       uA      5.7      5.7         5.7           6 or less
open-loop gain                      dB      93.0     92.1        93.2          75 or more
closed-loop gain error              dB      0.022    0.024       0.022         0.3 or less
feedback factor, NMOS path          1/      112.4    110.7       114.3
input-referred noise                uVrms   3.74     4.46        3.46          6 at ss_hot_low
gate DC shift                       mV      0.000    0.000       0.000         20 or less
pseudo-resistance                   TOhm    13.1     12.6        11.8          1.93 at ss_hot_low
high-pass corner                    Hz      0.163    0.155       0.201         0.2 at tt, 1 at all
low-pass corner                     kHz     13.3     10.3        15.9          12 at tt, 8 at all
low-pass corner against tt          1       1.00     0.78        1.20
phase margin                        deg     89.4     89.4        89.3          60 or more
output swing a side                 mV      310      165         442           150 or more
NMOS tail headroom                  mV      152      171         173           100 or more
PMOS tail headroom                  mV      294      214         428           100 or more
offset, 3 sigma                     mV      0.87     0.87        0.86          3 or less
NEF                                 1       3.47     3.71        3.36          3 (stretch)
==================================  ======  =======  ==========  ============  ====================

At the fast and hot crossing (ff 85 C, cap bcs) the high-pass corner is
0.232 Hz against the 1 Hz row. The low-pass corner falls to 0.78 of its tt
value at ss_hot_low, close to the 0.77 that the plan's reasoning gives
(design review R7). The gate shift is under a picovolt, because the kit
models no gate current for the thick-oxide inputs and pseudo-resistors.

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
