===================
licmatch primitives
===================

A primitive is a group of matched IHP SG13G2 devices that is described by one
parameter record, a TOML file named after its cell. licmatch reads the record,
places the devices in the record's pattern, and draws the cell with klayout.db
from its own device geometry on the kit's layers, with dummies and, where the
record asks for one, a guard ring. It writes three views of every cell: the
GDS, a SPICE subcircuit of kit devices and an xschem symbol. The subcircuit is
written from the record and its placement, not extracted from the drawn cell,
and the symbol carries the same pins in the same order.

1. Design
=========

1.1 Kinds
---------

A record names one of the kinds below. A device letter (``A``, ``B`` and so
on) stands for one matched device, made of as many units as its multiplier
gives. The kind ``ring``, a guard ring on its own, is refused as not built
yet.

Table 1.1. Kinds

==========  ==========================  ===========================  ======================
kind        devices                     terminals of a letter        nets shared by letters
==========  ==========================  ===========================  ======================
pair        sg13_lv_nmos, sg13_lv_pmos  ``d``, ``g``, ``s``          ``s``
            sg13_hv_nmos, sg13_hv_pmos
pair        rppd                        ``a``, ``b``
mirror      sg13_lv_nmos, sg13_lv_pmos  ``d``, ``g``, ``s``          ``s``, ``g``
            sg13_hv_nmos, sg13_hv_pmos
cap_array   cap_cmim                    ``t``, ``b``                 ``t``
pseudo_res  sg13_lv_pmos, sg13_hv_pmos  ``a``, ``b``, ``g``, ``w``
==========  ==========================  ===========================  ======================

A MOS letter is ``multiplier`` units, each of width ``w`` in ``fingers`` gate
fingers (the kit's ``ng``). An rppd letter is ``multiplier`` units, each of
``fingers`` series segments of length ``l / fingers``. A MIM letter is
``multiplier`` plates of ``w`` by ``l``, whose top plates are on the array's
shared net ``t`` unless the letter names its own. A pseudo-resistor letter is
``multiplier`` elements, each of ``stages`` series PMOS stages from end ``a``
to end ``b``, with one gate net ``g`` and its well on ``w``.

1.2 Record keys
---------------

The keys of a record are listed below. Lengths are in um and must lie on the
5 nm grid. Any other key is refused.

Table 1.2. Record keys

==============  ========  ===========================================================
key             default   meaning
==============  ========  ===========================================================
``name``        required  cell name, letters, digits and ``_``
``kind``        required  ``pair``, ``mirror``, ``cap_array`` or ``pseudo_res``
``device``      required  a device of table 1.1 that fits the kind
``w``, ``l``    required  width and length of one MOS unit, one rppd unit or one MIM
                          plate, at or above the kit's minimum for the device
``fingers``     1         gate fingers of a MOS unit or series segments of an rppd
                          unit, and 1 for a MIM plate
``stages``      2         series stages of a pseudo-resistor element
``multiplier``  required  units of each letter, a table such as ``{A = 1, B = 4}``
``pattern``     required  one row of letters, or a list of rows from bottom to top,
                          with ``.`` for an empty slot of a MIM array
``dummies``     0         dummy units at each end of a row, and dummy rows or units
                          around a map (section 1.6)
``ring``        ``none``  ``none``, ``substrate``, ``nwell`` or ``isolated``
                          (section 1.7)
``nets``        empty     pin names of each letter's terminals, and the shared nets
                          of section 1.3
==============  ========  ===========================================================

A record is refused before any view is written, with a message that names the
file, the key and the reason. Besides a value of the wrong type or out of the
kit's range, the conditions below are refused.

Table 1.3. Refused records

=============  ========================================================================
key            condition
=============  ========================================================================
``w``, ``l``   a MOS finger (``w / fingers``) under the kit's minimum width, an rppd
               segment (``l / fingers``) under its minimum length, or either of them
               off the 5 nm grid
``w``, ``l``   a value above the kit's maximum (10 um for every MOS device, and the
               kit's own maxima for an rppd segment and a MIM plate)
``fingers``    a MOS unit of more than the kit's 100 fingers
``l``          a MIM plate too short for the two TopMetal2 straps that a row with
               dummies or empty slots needs (6.18 um is the shortest)
``nets``       a MIM row that would hold more than two top-plate nets
``device``     a device that does not fit the kind (table 1.1)
``ring``       a ring that does not fit the device (table 1.9)
``fingers``    a MIM unit with more than one finger
``pattern``    a letter placed a different number of times than its multiplier, a
               letter without a multiplier, or rows of unequal length
``pattern``    letters whose centroids differ from the common centre
``pattern``    an odd finger count that puts the drains of two letters on one diffusion
``nets``       letters of a MOS row with different source nets, or mirror letters with
               different gate nets
``nets.body``  a MOS body net that is also a drain or gate net, or an rppd or MIM body
               net that is also a device net
``nets.iso``   an ``iso`` net on a ring that is not isolated, or one that is also a
               device or body net
=============  ========================================================================

The rules of a pseudo-resistor record are given in section 1.8. The command
``licmatch build`` also refuses two records of one cell name. Every cell is drawn
before any view is written, and an error while drawing is printed as one line
with a non-zero exit, so no view of a failed build is left behind.

1.3 Nets and pins
-----------------

A terminal that the ``nets`` table does not name takes the default net below,
where ``x`` is the letter in lower case. The shared nets ``s`` (MOS), ``g``
(mirrors), ``t`` (MIM arrays), ``body`` and ``iso`` are named at the top level
of ``nets``, the terminals of a letter under the letter, for example
``nets = {A = {d = "outn", g = "inp"}, s = "tail"}``.

Table 1.4. Default nets

=================================  ===============================================
terminal                           default net
=================================  ===============================================
MOS ``d``, ``g``                   ``dx``, ``gx``
MOS ``s``                          ``nets.s``, else ``s``
mirror ``g``                       ``nets.g``, else ``ref``
mirror ``d`` of the first letter   the gate net, so the reference is diode-connected
rppd ``a``, ``b``                  ``ax``, ``bx``
MIM ``t``                          ``nets.t``, else ``top``
MIM ``b``                          ``bx``
pseudo_res ``a``, ``b``, ``g``     ``ax``, ``bx``, ``gx``
pseudo_res ``w``                   the letter's ``b`` net
body (dummies, ring, taps)         ``nets.body``, else ``vdd`` for PMOS and ``vss``
                                   for every other device
``iso`` (isolated ring only)       ``nets.iso``, else ``iso``
=================================  ===============================================

The pins of the subcircuit and the symbol follow one order. The letters are
taken in alphabetical order and the terminals of each letter in the order of
table 1.1, and each net is listed where it first appears. The body net
follows, except on a pseudo-resistor, whose wells are nets of its own, and the
``iso`` net comes last. The pins of some cells of the library are listed
below, as ``make views`` writes them in ``build/spice``.

Table 1.5. Pin order

==================  ========================================
cell                pins
==================  ========================================
pair_n_abba_tail    outn inp tail outp inn vss
iso_n_pair          outn inp tail outp inn pwell vdd
mirror_n_1to4       ref vss db
rppd_pair_abba      aa ba ab bb vss
cap_1to4            x out in vss
pr_pair_2st         aa ba ga ab bb gb
==================  ========================================

The symbol is a box with the first half of the pins (one more when the count
is odd) on its left side and the rest on its right, each side from the top in
pin order. It has ``type=subcircuit`` and the format
``@name @pinlist @symname``. In the layout every pin is a pin shape with a
label of its net name, placed as below.

Table 1.6. Pin shapes

==========  ==============  ==========================================================
kind        layer           place
==========  ==============  ==========================================================
MOS, rppd   Metal3          the end of the net's spine at the bottom edge (diffusion
                            nets, rppd ends) or the top edge (gate nets, and the
                            ``b`` end of an rppd unit of odd segment count)
MOS, rppd   Metal1          the body on the ring's lower left corner, and ``iso`` on
                            the lower left corner of the isolation ring's tap
MIM         Metal3          bottom plate nets and the dummy net, at the bottom edge
MIM         TopMetal2       top plate nets, at the top edge
pseudo_res  Metal3          one pin a net on its leftmost spine, gate nets at the top
                            edge and the other nets at the bottom edge
==========  ==============  ==========================================================

Without a ring the body is a strapped net with a Metal3 pin of its own. A body
that is also a strapped net, such as a PMOS pair's well on its tail, is joined
from the ring to that net's spine and takes its Metal3 pin.

1.4 Device lines
----------------

The subcircuit holds kit devices only, with the lines below, and each carries
its unit count as ``m=``.

Table 1.7. Device lines

==========  =========================================================================
kind        lines
==========  =========================================================================
MOS         one line a letter, ``X<letter> d g s body <device>``, with the record's
            ``w`` and ``l``, ``ng=fingers`` and ``m=multiplier``
rppd        one line for each segment position of a letter, ``X<letter><k>`` (or
            ``X<letter>`` for one segment), with ``l`` of one segment, ``b=0`` and
            ``m=multiplier``, its third terminal on the body and inner nodes named
            ``<x>_mid<k>``
MIM         one line a letter, ``XC<letter> t b cap_cmim``, with ``m=multiplier``
pseudo_res  one line for each stage of every element with ``m=1``, drain towards ``a``,
            gate on ``g``, bulk on ``w`` and inner nodes named ``n<x><stage>``, or
            ``n<x><element>_<stage>`` when a letter has several elements
dummies     MOS and pseudo-resistor dummies grouped by the nets they are drawn on, one
            finger each (``w / fingers``, ``ng=1``), and rppd and MIM dummies in one
            line with every terminal on the body
==========  =========================================================================

The rppd segments are written as devices of their own, so each segment keeps
its own heads in simulation. The mirror_n_1to4 subcircuit, for example, is
written as follows.

.. code-block:: text

   .subckt mirror_n_1to4 ref vss db
   XA ref ref vss vss sg13_lv_nmos w=1u l=2u ng=2 m=1
   XB db ref vss vss sg13_lv_nmos w=1u l=2u ng=2 m=4
   XDUMMY0 vss vss vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=4
   .ends mirror_n_1to4

1.5 Rows and arrays
-------------------

A MOS unit is one row of gate fingers on a shared diffusion. Every source and
drain has a contact column and the gates are contacted above the row. A finger
narrower than a contact column needs (0.30 um, one contact and two enclosures)
has its diffusion widened to that height around each contact column, and its
gates keep the larger gate-to-contact spacing that the kit asks for there.
The units of a row follow the pattern and share their source diffusions. With
an even finger count every unit starts and ends on its source. With an odd
count a unit ends on its drain, which it may share only with a unit of the
same letter.

Each net of a row has one Metal2 strap, below the row for the diffusion nets
with the source nearest, and above it for the gate nets. A Metal3 spine for
each net, side by side near the row centre, joins the straps of all rows and
runs to the net's pin. The rows of a 2-D map share one row pitch, so every
unit sees the same rows above and below. PMOS rows lie in an NWell, and
thick-oxide rows are covered by ThickGateOx.

An rppd unit is a row of poly segments under SalBlock, pSD and EXTBlock, with
a row of contacts in each head. The segments of a unit are joined in series by
Metal1 between neighbouring heads, alternately at the top and the bottom, and
the end heads are taken to Metal2 straps above and below the row and on to
Metal3 spines.

A MIM unit is a MIM plate of ``w`` by ``l`` on a Metal5 bottom plate 0.6 um
larger on every side, with an array of Vmim vias up to a TopMetal1 pad. The
bottom plates of each net are strapped on Metal4 under every row and joined
on Metal3 spines left of the array. The top plates of each net are strapped
on TopMetal2 over every row and joined on TopMetal2 spines right of the
array.

1.6 Dummies
-----------

Every kind places ``dummies`` units of the same size around its devices, as
listed below.

Table 1.8. Dummies

==========  ==========================================  ==========================================
kind        placed                                      nets
==========  ==========================================  ==========================================
MOS         at each end of every row, and as whole      the diffusion next to the row keeps the
            rows above and below a 2-D map              net of the active terminal beside it,
                                                        every other diffusion and gate is on the
                                                        body
rppd        at each end of every row, and as whole      every head on the body
            rows above and below a 2-D map
MIM         as a ring of units around the map, and in   both plates on the body
            every ``.`` slot
pseudo_res  at each end of every element                every terminal on the net of the end it
                                                        stands at, ``a`` on the left and ``b`` on
                                                        the right
==========  ==========================================  ==========================================

With a ring, the MOS dummies on the body are tied by Metal1 stubs to the
ring's sides, below the row for their diffusions and above it for their
gates, and the rppd dummy heads by Metal1 bars. Without a ring a tap column at
each end of the rows is joined to a body strap. The MIM dummy top plates are
joined to the dummy bottom plates below the array, and the dummy bottom plate
spine runs between the first two bottom plate spines.

Pseudo-resistor dummies are not tied as MOS dummies are. With its inner
diffusion on end ``a`` and its gate and outer diffusion on the well net, which
is end ``b`` by default, such a dummy would be a channel from ``a`` to ``b``
beside the element. The dummies on the well net are tied to the element's
ring.

1.7 Rings
---------

A ring is a closed band of tap diffusion 0.3 um wide under Metal1, with
contacts along its centre line at the kit's minimum pitch. The rings and the
devices they take are listed below, with the space from the drawn devices and
their straps to the ring's inner edge.

Table 1.9. Rings

============  ===================================  ===========================================
ring          devices                              drawn
============  ===================================  ===========================================
none          every device but pseudo_res          body tap columns at the row ends (MOS,
                                                   rppd)
substrate     NMOS, rppd, cap_cmim                 p+ band in pSD, 0.5 um from NMOS rows,
                                                   0.6 um from rppd rows and 1.0 um from a
                                                   MIM array
nwell         PMOS, each pseudo-resistor element   n+ band 0.7 um from the rows, inside the
                                                   NWell that covers the ring
isolated      NMOS                                 a p+ band as for ``substrate`` around the
                                                   rows in a p-well over nBuLay, inside an
                                                   NWell ring with an n+ tap
============  ===================================  ===========================================

Thick-oxide rows have their ring 0.3 um further out. The ring is on the body
net, except that a pseudo-resistor element's ring is on its well net ``w``.
The NWell ring of an isolated row and the nBuLay under the whole ring are on
the ``iso`` net. It must differ from the body and device nets, because the two
taps are not joined in the cell. A MIM array's substrate ring is joined to the
dummy net where that net's spine crosses it.

1.8 Pseudo-resistor pairs
-------------------------

Each element of a ``pseudo_res`` record (one letter of its pattern) is a row
of ``stages`` series stages on one diffusion, with its dummies, in an NWell of
its own inside its own ``nwell`` ring. Every element's ring has the same size,
and the elements stand side by side in one row, their wells the kit's NWell
spacing apart. The inner nodes between stages stay inside the element and have
no pin. A net that leaves more than one element is joined by a Metal2 bus
outside the wells, above them for gate nets and below them for the others.

The rules of table 1.3 on the sizes, the device and the pattern's counts hold
for a ``pseudo_res`` record as well, and it is refused in the cases below.

Table 1.10. Refused pseudo-resistor records

=============  ========================================================================
key            condition
=============  ========================================================================
``ring``       a ring other than ``nwell``
``fingers``    an even finger count, because a stage would start and end on one node
               and series stages could not share a diffusion
``pattern``    a pattern of more than one row, or letters off the common centre when a
               letter has more than one element
``nets.X``     both ends of letter X on one net
``nets.X.w``   the well on ``a``, the element's high-impedance end, because the well's
               junction to the substrate would leak into the node the element biases
``nets.X.w``   the well on a gate net that is not an end net, because the gate sits
               below the ends and would forward-bias the p+ junctions
``nets``       two letters on the same ends and gate, which are one element in
               parallel, or a net named as an inner node of an element
``nets.KEY``   a net named outside a letter, such as ``body``
=============  ========================================================================

1.9 Geometry checks
-------------------

``licmatch check RECORD GDS`` reads a built cell back and prints one line for
each verdict, which ``make check`` runs on every record. The expected sets,
unit counts and dummies come from the record, so a cell in which nothing is
found fails. A cell whose labels are not on the text layers that the checks
read (Metal1.text 8/25 and Metal3.text 30/25, or TopMetal2.text 134/25 and
Metal3.text for a MIM array) is refused with the layers named, and so is a cell
without the device layers of its kind. The verdicts are listed in the table
below.

Table 1.11. Geometry checks

==============  ==============  ==============================================================
verdict         kinds           passes when
==============  ==============  ==============================================================
``centroid``    every kind      every letter's width-weighted centre is within 5 nm of the
                                common centre in x and y (a pseudo-resistor's letters side by
                                side are compared in y, and each element's stages about its
                                own diffusion)
``neighbours``  every kind      every active finger, body or plate has the same kind of
                                neighbour on both sides along its row, and above and below in
                                a 2-D map
``dummies``     every kind      each row holds ``dummies`` times ``fingers`` dummy fingers at
                                both ends, a 2-D map has ``dummies`` full dummy rows below and
                                above, and a MIM map has its dummy rings and empty slots in
                                place
``shorts``      MOS, pseudo     no extracted net carries two labels, judged only once every
                                device of the record is found
``size``        MIM             every plate, dummies included, is a rectangle of exactly
                                ``w`` by ``l``
``ring``        every ringed    one polygon with one hole on Activ and Metal1 around every
                record          device, contacts no more than 2 um apart on every side, on
                                the record's body net (and ``iso`` net), one verdict for each
                                pseudo-resistor element
==============  ==============  ==============================================================

A shorted net is named by both of its labels, and its fingers are still
counted under the letter whose nets they carry, so a dummy deleted next to an
active finger is reported as the missing dummy and the short it leaves, not as
a pair with no fingers.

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

Table 2.1. Random ratio error (schematic, tt, 40 samples)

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

Table 2.2. Systematic ratio error (extracted)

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

3. Capacitor ratio
==================

Every MIM ratio array of ``tests/cases`` (cap_1to1, cap_1to4 and cap_1to100)
is measured by the bench ``benches/primitives/cap.sp`` on its extracted
netlist at the three corners of the primitives configuration. The shared top
plate is driven with 1 V at 100 kHz, and the bottom plate of each letter
returns its current to ground through a 0 V source. The figure therefore
includes the coupling of the wiring and leaves out its capacitance to ground.
It is the ratio error ``100 (Ib / (N Ia) - 1)`` in per cent, with Ia and Ib
the magnitudes of the two letters' currents and N the ratio of their
multipliers. The amplifier's arrays (``lna_cap_nn`` and its three siblings)
are not in the bench.

3.1 Limit
---------

The random 1-sigma ratio error of every array was taken from 40 mismatch
samples of the kit's models at tt on the schematic (``signoff sim
signoff/primitives.toml cap --schematic --corner tt --samples 40``). The
smallest is 0.182 % (``cap_1to1``), so each array's row holds the systematic
error within +-0.09 %, half of it. The sign-off configuration takes half and
not one tenth as for the mirrors, and gives as its reason that one tenth would
lie below the fringe that every array edge gives its outer units.

The random errors are listed below. The same run gives a unit of 74.62 fF on
the schematic at tt.

Table 3.1. Random ratio error (schematic, tt, 40 samples)

==========  =====  ==========
array       ratio  1-sigma, %
==========  =====  ==========
cap_1to1    1:1    0.182
cap_1to4    1:4    0.194
cap_1to100  1:100  0.219
==========  =====  ==========

3.2 Results
-----------

The systematic errors of the extracted cells are listed below, in per cent,
from ``signoff sim signoff/primitives.toml cap`` run after ``make views``.
Every error is negative and within the limit, and the largest is -0.072 %
(``cap_1to100`` at ff_cold_high). The last row is the capacitance of the one
unit of letter A of ``cap_1to100`` to the top plate, wiring included.

Table 3.2. Systematic ratio error (extracted)

=========================  =======  ==========  ============
array                      tt       ss_hot_low  ff_cold_high
=========================  =======  ==========  ============
cap_1to1                   -0.0038  -0.0034     -0.0042
cap_1to4                   -0.0414  -0.0377     -0.0459
cap_1to100                 -0.0646  -0.0588     -0.0716
unit A of cap_1to100, fF   75.26    82.63       67.91
=========================  =======  ==========  ============

4. PCell equivalence
====================

The MOS row is drawn beside the kit's own PCell (library ``SG13_dev``, cells
``nmos`` and ``pmos``) with the same ``w``, ``l`` and ``ng``, and both are
extracted with the kit's KLayout LVS deck. The extracted device class, ``w``,
``l``, finger count, ``as``, ``ad``, ``ps`` and ``pd`` must agree within 1 %.
This study compares two extractions and does not replace the LVS check of
sign-off.

4.1 Method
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

4.2 Sweep
---------

The points are taken from the device sizes of the thin-oxide pair records in
``tests/cases``. One point with 0.155 um fingers (``n_odd``) is added, because
there half the widening of a narrow finger falls between two 5 nm grid steps
and the project and the PCell round it differently. Thick-oxide rows
(``sg13_hv_nmos``, ``sg13_hv_pmos``) are not in the sweep. The sweep is listed
in table 4.1.

Table 4.1. Sweep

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

4.3 Results
-----------

Tables 4.1 and 4.2 were printed by the command below, run with KLayout 0.30.8
and the kit under ``$PDK_ROOT``. It exits with 1 when a point misses and with 2
when a point cannot be run.

.. code-block:: sh

   build/venv/bin/python studies/pcell/study.py --out build/pcell_study

The extracted figures are given in table 4.2. A single figure means that both
extractions gave it to four significant digits, and otherwise the project's
figure comes first. Lengths are in um and areas in um2. The "largest" column
is the largest relative difference over the numeric parameters, and
"S/D turned" gives the number of fingers turned round on the project's side
and on the kit's side.

Table 4.2. Extracted devices, project / kit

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

4.4 Known misses
----------------

The point ``n_odd`` misses in ``as`` (1.44 %) and ``ad`` (1.34 %), while its
``ps`` and ``pd`` differ by 0.72 % and 0.68 %. A 0.155 um finger must be
widened by 0.0725 um on each side to reach 0.30 um. The project rounds this up
to 0.075 um, so its contact columns are 0.305 um high. The PCell rounds it down
to 0.070 um and draws its contact columns 0.30 um high, placed off centre. The
PCell also draws no contacts at all at this width, because its contact count
rounds to zero, so its columns would be left unconnected in a real cell. The
miss is kept in the study as it stands and is listed in the test.

4.5 Test
--------

``tests/test_pcell_study.py`` runs the same sweep under pytest, with one run
folder per point below pytest's temporary folder and at most two KLayout
processes at a time. Every KLayout process is stopped after 120 s, because
neither the PCell run nor the deck has a limit of its own. Every point must
agree within 1 % unless the test's ``KNOWN_MISSES`` table lists it with its
parameters and reason. A listed point whose misses change, including one that
starts to agree, fails as well. A missing deck or PCell library, a KLayout
process that exits non-zero or runs out of time, and an extracted netlist that
cannot be read all fail the test, and so does a missing ``klayout``, with a
message that names it. The test file also checks the comparison itself (a 1.5 %
difference fails, a 0.5 % difference passes and a missing parameter fails).

The whole test file (25 tests) took 59 s and 69 s in two runs of
``taskset -c 0,1 build/venv/bin/python -m pytest -q tests/test_pcell_study.py``
on the shared 8-core machine, limited to two cores.
