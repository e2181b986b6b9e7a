=============================
licmatch design review record
=============================

1. Design
=========

licmatch draws matched analog primitives for IHP SG13G2 from one parameter
record each and builds a neural recording front end from them. The first
block is a fully differential, AC-coupled recording amplifier (``lna``) at
1.2 V with a capacitive gain of 100, thick-oxide current-reuse input pairs and
pseudo-resistors of series PMOS devices across the feedback
capacitors. The second block is a gm-C spike-band shaper (``shaper``) from
300 Hz to 6 kHz with gain steps of 12 dB and 24 dB. Both are described in the
plan, sections 7 and 8, and their limits are the locked ``lna`` and ``shaper``
specifications.

This record holds the findings against the plan and the test or run that
covers each one. A finding stays open until its covering test or run has
landed and passes.

2. First review
===============

The first review (Design review of the plan, section 2) was made on the plan
and the locked limits before any design work, with short ngspice runs on the
kit's models. Its findings were taken into the plan without easing any limit.
The findings and the state of their covering tests are listed in the table
below.

.. list-table:: First review findings
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or run
   * - R1
     - Thin-oxide input gates leak 1 to 180 pA, and a teraohm DC path
       carries about 0.1 pA, so the gates are pulled far off bias.
     - high
     - Thick-oxide sg13_hv input pairs, with the DC levels re-planned
       (section 7.1).
     - Partly landed. The sizing prints gate current times DC path
       resistance at every corner, checked by
       ``test_pseudo_resistance_and_gate_shift_by_hand``, and the
       pseudo-resistor study prints the current into the gate-side end. The
       ``op`` bench with ``gate_shift_mv`` has not landed.
   * - R2
     - A dummy tied to a rail shorts the pair's tail, and a PMOS dummy tied to
       vdd injects 0.18 nA to 2 nA into a floating pseudo-resistor well.
     - high
     - A dummy's shared diffusion takes the adjacent active net, and its gate
       and outer diffusion go to the body net of its row (section 3.2).
     - Partly landed. The record ``pair_n_abba_tail`` (ABBA, two fingers a
       unit, one dummy at each end, tail net named) passes the primitives
       LVS, and ``test_dummy_ties_of_the_tail_case`` checks the dummy nets.
       The pseudo-resistor record whose well voltage the ``op`` bench prints
       has not landed.
   * - R3
     - Series pseudo-resistor devices cannot be one line with ``m``, which
       puts them in parallel and makes the resistance four times low.
     - medium
     - A ``stages`` key, one device line for each stage with named inner
       nodes (section 2).
     - Landed. The records ``pr_pair_2st`` to ``pr_pair_8st`` pass the
       primitives LVS with one device line a stage, and a copy written with
       ``m=2`` fails it. ``test_two_stages_give_twice_one_stage`` finds 1.97
       to 2.02 at tt 27 C and ff 0 C. At 85 C the diffusion junction pulls
       the ratio to 1.40 to 2.01, which matches the hand ratio with the
       junction within 1.1 %.
   * - R4
     - The current-reuse study compared noise densities as if they were
       powers.
     - medium
     - Densities squared at 100 kHz or above and compared with
       gm_n / (gm_n + gm_p) within 10 % (section 7.2).
     - Landed. ``tests/test_current_reuse.py`` holds the squared ratio within
       10 % of the hand value, and ``current_reuse_half_gmp.patch`` makes
       every row miss. With the planned 80/5 um thick-oxide PMOS the ratio is
       0.62, because that PMOS has only 0.74 of the NMOS transconductance.
   * - R5
     - The placement fault was refused by record validation, so no GDS was
       written and the fault could not be caught.
     - high
     - The fault moves one input-pair finger by one pitch after validation,
       and mirror and capacitor patches change multiplier and pattern
       together (section 6).
     - Partly landed. The primitives configuration plants
       ``finger_off_centroid`` (a placement patch after validation, caught by
       the centroid check), ``ring_side_deleted`` (caught by the ring check)
       and ``mirror_ratio_doubled`` (multiplier and pattern changed together,
       caught by the mirror ratio row). ``test_placement_fault_builds_and_
       fails_only_the_centroid`` builds the patched copy and expects only the
       centroid check to fail. The two circuit faults of the amplifier have
       not landed.
   * - R6
     - The pseudo-resistance falls about fourfold at the extreme corners and
       74 to 150 times at ff 85 C, so the high-pass row fails.
     - high
     - 1.93 TOhm or more at ss 85 C with cap wcs, 0.2 Hz or less at tt, and
       replica-biased gates unless a plain stack is shown to hold
       (section 7.1).
     - Partly landed. The pseudo-resistor study (amplifier sizing document,
       section 5) runs tt 27 C, ss 85 C, ff 0 C and ff 85 C against a hand
       value within 10 %, and the sizing refuses an element whose corner
       passes 1 Hz at ff 85 C. The ``ac`` bench has not landed.
   * - R7
     - A 10 kHz low-pass corner at tt becomes 7.8 kHz at ss_hot_low.
     - medium
     - Low-pass corner of 12 kHz or more at tt (section 7.2).
     - Partly landed. The sizing prints the low-pass corner at the three
       corners, 13.3 kHz at tt and 10.3 kHz at ss_hot_low. The ``ac`` bench
       has not landed.
   * - R8
     - The CI budget was written for 8 cores and takes about three hours on
       the 2-core machine.
     - high
     - Budget for 2 cores replaced by measured times, ``.ac`` and ``.op``
       mismatch benches, MIM unit count in the sizing decision (section 11).
     - Partly landed. ``.ci/run`` is timed on 8 cores and under
       ``taskset -c 0,1``, and the times are in the README. The amplifier's
       extraction and fault runs have not landed.
   * - R9
     - Input devices of 150 um2 leave too little noise budget, and NEF 3 is
       out of reach with the planned current.
     - medium
     - Input area chosen from flicker noise at ss_hot_low, PMOS input of
       400 um2 or more, NEF row kept as unmet stretch (section 7.2).
     - Partly landed. The device tables hold every device's white and
       flicker noise at the three corners, and the sizing integrates them to
       4.46 uVrms at ss_hot_low with 400 um2 input devices. The ``noise``
       bench has not landed.
   * - R10
     - The geometry checks exited 0 when they found no matched set, as on a
       MIM array or with a wrong layer map.
     - medium
     - Expected sets and unit counts come from the record, and any difference
       fails (section 5).
     - Landed. ``tests/test_caps.py`` moves one unit of the 1:100 array,
       reads an empty cell and swaps two metal layers in the layer map, and
       each fails. ``tests/test_checks.py`` does the same for MOS rows, and
       the checks take the expected letters and unit counts from the
       record.

3. Second review
================

The second review lists five cases found by reading the plan and the specification.
Each case was checked against the plan with the shortest run that shows it,
or with a hand calculation where no block exists yet. The decks are in
``blocks/lna/studies/second_review`` and are run one at a time by ``run_decks.py``
on the kit's ngspice models, one thread each. All five cases hold for the
plan. Because neither block is built, each rule has gone into the block's
description and each case needs a row on the pending list.

The cases are summarised in the table below.

.. list-table:: Second review cases
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Run
     - Result
   * - 1
     - A plain pseudo-resistor stack passes at both extreme corners but misses
       the high-pass row at ff 85 C, and the ``op`` bench at the crossings
       cannot show it.
     - high
     - ``pr_element.sp``, one element at five corners, three lengths.
       ``pr_gate.sp`` for gates lifted by a replica.
     - Holds. The resistance falls 142 to 155 times from tt 27 C to ff 85 C,
       so 0.2 Hz at tt becomes 28 to 31 Hz.
   * - 2
     - The shaper has no input range, so the LFP the amplifier must pass can
       switch its input pair and remove the spikes.
     - high
     - Hand calculation on a weak-inversion pair.
     - Holds. A pair linear within 1 dB to 100 mV keeps 0.19 of its gm at the
       250 mV LFP peak.
   * - 3
     - Pseudo-resistor well leakage is in neither the gate-shift budget nor
       the simulation.
     - high
     - Kit model files read. ``well_leak.sp`` on the kit's well diode at
       0.7 V.
     - Holds. The lv PMOS has no well junction, and the kit's well diode
       leaks 3.3 pA for 100 um2 at 85 C.
   * - 4
     - An untuned gm-C shaper cannot hold its corners within 15 %.
     - medium
     - ``gm_spread.sp``, gm/ID, rppd and MIM at five corners.
     - Holds. gm/C spreads 1.60 to 1 over the corners against a window of
       1.35 to 1.
   * - 5
     - NEF divides noise integrated to 10 kHz by a bandwidth that can be
       much wider.
     - medium
     - Hand calculation.
     - Holds. A 30 kHz bandwidth shows NEF 2.7 where the whole band gives
       3.2.

3.1 Case 1, pseudo-resistor at the fast and hot crossing
--------------------------------------------------------

The plan accepts a plain series stack if it holds the high-pass row at the two
extreme corners (the plan, section 7.1) and closes the crossings with the
shortest bench (the plan, section 7.3), which is ``op`` and prints only
``idd_ua`` and ``gate_shift_mv``. The plan's pseudo-resistor study does sweep
ff 85 C, but no rule acts on what it prints there.

Deck ``pr_element.sp`` holds one element of two sg13_lv_pmos devices
(w = 0.15 um), each with its gate on its own source and both bodies on the
low-impedance end. The resistance is read at zero bias with a 1 uHz AC source
and compared with a hand value of 2 U\ :sub:`T` / I\ :sub:`sat` from one
saturated device at zero gate-source voltage. The hand value agrees within
8 % at 1 um and 5 um and within 20 % at 20 um, except at ss 0 C. The
resistance is the same at 0.3 V and 0.72 V common mode. The results are listed
below, with the high-pass corner for the element as drawn and the fall
relative to tt 27 C.

.. list-table:: Pseudo-resistor element at zero bias (pr_element.sp)
   :header-rows: 1

   * - Length
     - Corner
     - Resistance (TOhm)
     - Fall from tt
     - f\ :sub:`HP` at 75 fF (Hz)
     - f\ :sub:`HP` at 150 fF (Hz)
   * - 1 um
     - tt 27 C
     - 0.170
     - 1.00
     - 12.5
     - 6.2
   * - 1 um
     - ss 85 C
     - 0.065
     - 2.63
     - 32.7
     - 16.4
   * - 1 um
     - ff 0 C
     - 0.045
     - 3.81
     - 47.5
     - 23.7
   * - 1 um
     - ff 85 C
     - 0.0012
     - 142
     - 1770
     - 883
   * - 5 um
     - tt 27 C
     - 0.870
     - 1.00
     - 2.44
     - 1.22
   * - 5 um
     - ss 85 C
     - 0.232
     - 3.74
     - 9.14
     - 4.57
   * - 5 um
     - ff 0 C
     - 0.228
     - 3.81
     - 9.29
     - 4.65
   * - 5 um
     - ff 85 C
     - 0.0056
     - 155
     - 378
     - 189
   * - 20 um
     - tt 27 C
     - 3.18
     - 1.00
     - 0.667
     - 0.333
   * - 20 um
     - ss 85 C
     - 0.494
     - 6.45
     - 4.30
     - 2.15
   * - 20 um
     - ff 0 C
     - 0.850
     - 3.74
     - 2.50
     - 1.25
   * - 20 um
     - ff 85 C
     - 0.021
     - 150
     - 100
     - 50

A stack scaled to give 0.2 Hz at tt needs 10.6 TOhm with 75 fF or 5.3 TOhm
with 150 fF. The fall is a ratio, so the same stack gives 28 to 31 Hz at
ff 85 C with either capacitor, and 32 to 34 Hz with cap bcs. The high-pass row
allows 1 Hz. With a first-order corner at 28 to 31 Hz, the gain at 10 Hz is
about 30 dB against the 39 dB minimum of the LFP rows. The same stack gives
0.48 to 0.68 Hz at ss_hot_low and 0.85 Hz at ff_cold_high for 1 um and 5 um
devices, so it passes the plan's acceptance test at both extreme corners.
The 20 um stack falls 6.45 times at ss 85 C and misses at ss_hot_low as well
(1.17 Hz with cap wcs). At ss 0 C the resistance rises 32 to 55 times, which
slows settling but does not affect the high-pass row.

The pseudo-resistor noise referred to the input is bounded by
sqrt(kT C\ :sub:`f`) / C\ :sub:`in` for each element, 2.6 uVrms at 85 C with
C\ :sub:`f` = 75 fF and C\ :sub:`in` = 7.5 pF (hand calculation). The share
of it inside 1 Hz to 10 kHz grows from 0.8 uVrms with a 0.2 Hz corner at tt
to 2.5 uVrms with a 30 Hz corner at ff 85 C, so the ``noise`` bench must also be run at the
crossings.

Deck ``pr_gate.sp`` lifts both gates of a 5 um element above the channel, as a
replica-current loop would, and reads the resistance and the DC shift of a
floating gate-side node. The results are listed below.

.. list-table:: Element with lifted gates, 5 um (pr_gate.sp)
   :header-rows: 1

   * - Corner
     - Lift (V)
     - Resistance (TOhm)
     - Current into gate node (fA)
     - Gate-node shift (mV)
   * - tt 27 C
     - 0
     - 0.90
     - 0
     - 0
   * - tt 27 C
     - 0.1
     - 23.8
     - 9.2
     - 45
   * - ss 85 C
     - 0.4
     - 1.02
     - 6.2
     - 6.0
   * - ff 85 C
     - 0
     - 0.0056
     - 0
     - 0
   * - ff 85 C
     - 0.2
     - 0.38
     - 84
     - 24
   * - ff 85 C
     - 0.4
     - 0.84
     - 97
     - 52

A lifted gate raises the resistance at ff 85 C by up to 150 times, but it
levels off near 1 TOhm at 85 C. The thin-oxide gate current then flows into
the amplifier's gate node and shifts it by 24 to 52 mV at ff 85 C for lifts of
0.2 V to 0.4 V, and by 45 mV at tt for a 0.1 V lift, against the 20 mV budget. At ff 0 C with 0.2 V
and 0.3 V lifts the small-signal resistance turns negative, because the gate
current and not the channel sets the current at that node. A replica-biased
gate made of lv devices therefore does not cure case 1 by itself. A
thick-oxide element was not simulated.

3.2 Case 2, shaper input range
------------------------------

The amplifier must carry a 5 mVpp LFP at 10 Hz with a gain of 100, so the
shaper receives 500 mVpp differential (250 mV peak) around the 0.72 V output
common mode, with a 5 mVpp spike on top. No row of the shaper sets a signal
level (the plan, section 8). The hand calculation uses a weak-inversion pair
with n = 1.3 at 27 C and a source resistor R\ :sub:`s` in each side, with the
degeneration drop I\ :sub:`tail` R\ :sub:`s`. The bare pair keeps 0.23 % of
its small-signal gm at 250 mV. A pair degenerated to stay within 1 dB up to
100 mV (a drop of 0.12 V) keeps 0.19 of its gm at 250 mV, and the 1 kHz tone
falls outside the 1 dB gain window for 74 % of the 10 Hz cycle. Holding 1 dB
at 250 mV needs a drop of 0.31 V, and at the full 300 mV differential swing of
the plan 0.37 V. The pair then keeps only 0.18 and 0.15 of the bare pair's gm
at the same current. A first-order low corner at 300 Hz passes the 10 Hz tone
attenuated 30 times, so at the 24 dB step about 260 mVpp of LFP also reaches
the output.

3.3 Case 3, well leakage of the pseudo-resistors
------------------------------------------------

The kit's sg13_lv_pmos is a subcircuit with the four pins d, g, s and b around
one PSP instance. It has no well-to-substrate junction, and the element
resistance of ``pr_element.sp`` is the same at 0.3 V and 0.72 V common mode,
because no terminal refers to the substrate. An extracted netlist therefore
shows no well current in ``gate_shift_mv``, whatever node the well is on.

The kit's diode library has no plain NWell-to-substrate diode. It holds
``dantenna`` (n+ to substrate), ``dpantenna`` (p+ to NWell) and the isolation
box with ``dpwdnw`` and ``ddnwpsub``, the NWell over nBuLay to substrate
junction. The diode corner sections change only the Schottky diode, so these
models have no process corners. Deck ``well_leak.sp`` biases square
junctions of 10 um and 100 um at 0.7 V reverse. The results are listed below.

.. list-table:: Junction leakage at 0.7 V reverse (well_leak.sp)
   :header-rows: 1

   * - Junction
     - Temperature
     - 100 um2 square
     - Area term
     - Perimeter term
     - Through 1.93 TOhm
   * - ddnwpsub
     - 27 C
     - 2.2 fA
     - 3.2 aA/um2
     - 46 aA/um
     - 4 mV
   * - ddnwpsub
     - 85 C
     - 3.3 pA
     - 9.9 fA/um2
     - 58 fA/um
     - 6.4 V
   * - dantenna
     - 27 C
     - 61 pA
     - not separable
     - not separable
     - not applicable
   * - dantenna
     - 85 C
     - 256 pA
     - not separable
     - not separable
     - not applicable

The ``dantenna`` current at 0.7 V is the same for both sizes because its
fixed corner term, fitted to antenna breakdown, dominates, so it is not used
as an estimate. The ``ddnwpsub`` figures are the nearest model of a well
junction in the kit. At 85 C its area term alone is about 100 times the
0.1 fA/um2 assumed by the second review. Even a well of 1 um2 on the gate node would
leak about 0.24 pA with its perimeter, against the 10 fA that the 20 mV budget
allows through 1.93 TOhm. A
pseudo-resistor well can therefore never sit on a gate node or an inner node,
and its leakage must be supplied by a low-impedance node.

3.4 Case 4, untuned gm-C shaper
-------------------------------

Deck ``gm_spread.sp`` reads the gm/ID of a 5/2 um sg13_lv_nmos biased from a
diode-connected copy at 100 nA, with its drain at 0.6 V, a 10-square rppd resistor and a 10 x 10 um MIM
unit at the three corners of the specification and at the two crossings of
passives against transistors. The results are listed below, normalised to tt.

.. list-table:: Transconductor and passive spread (gm_spread.sp)
   :header-rows: 1

   * - Corner
     - gm/ID (1/V)
     - gm
     - rppd
     - MIM
     - gm/C
     - 1/RC
   * - tt
     - 30.1
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - ss_hot_low
     - 25.2
     - 0.837
     - 1.108
     - 1.099
     - 0.762
     - 0.821
   * - ff_cold_high
     - 33.0
     - 1.098
     - 0.900
     - 0.901
     - 1.219
     - 1.234
   * - ss 0 C, res and cap bcs
     - 33.1
     - 1.102
     - 0.900
     - 0.901
     - 1.223
     - 1.234
   * - ff 85 C, res and cap wcs
     - 24.9
     - 0.827
     - 1.108
     - 1.099
     - 0.752
     - 0.821

With a fixed bias current, gm/C spreads 1.60 to 1 over the corners and 1.63
to 1 with the crossings, against the 345/255 window of 1.35 to 1. A fixed
sizing gives 229 Hz and 366 Hz for the 300 Hz corner and 4.6 kHz and 7.3 kHz
for the 6 kHz corner, so no nominal sizing fits. Resistor-set corners (1/RC)
spread 1.50 to 1, which does not fit either. Bringing every simulated corner
and crossing back to nominal needs 0.82 to 1.33 times nominal gm/C.

3.5 Case 5, NEF bandwidth
-------------------------

The plan computes NEF and PEF from the total input-referred noise and the
-3 dB bandwidth of the same run (the plan, section 7.2), following the
definitions in High-density neural recording system design, section "Figure
of merit for neural recording", equations 5 and 6. The ``noise`` bench
integrates only from 1 Hz to 10 kHz (the plan, section 7.3), and the bandwidth
has no upper limit. A hand calculation at ss_hot_low (358 K), 6 uVrms and 5.7 uA gives
NEF 4.63 with a 10 kHz bandwidth. With the bandwidth widened to 30 kHz and the
same 6 uVrms, the deck would print 2.67 and pass the stretch row of 3. The
white noise of 20 nV/sqrt(Hz) from 10 kHz to the 47 kHz noise bandwidth of a
first-order 30 kHz roll-off raises the total to 7.13 uVrms and NEF to 3.17,
which misses. PEF at 1.08 V reads 7.7 instead of 10.9 in the same way.

4. Findings during design
=========================

The findings below came up while the primitives were drawn. Each changed the
design at its cause, and no limit was eased.

4.1 D1, dummies of a pseudo-resistor element
--------------------------------------------

The plan ties a dummy's gate and outer diffusion to the body net of its row,
which in a pseudo-resistor is the element's well (the plan, section 3.2, and
finding R2). The well is on the element's low-impedance end b, and the
dummy at the other end shares its diffusion with the end a. That dummy is
therefore a PMOS from a to b with its gate on b, in parallel with the
element. Deck ``blocks/lna/studies/dummy_tie/dummy_tie.sp`` measures a
two-stage element of 0.15/1 um sg13_lv_pmos devices at tt, with its gates
on b, at 0.6 V and +-10 mV across it. The results are listed below.

=================================  =========  =========
tie of the a-end dummy             27 C       85 C
=================================  =========  =========
no dummy                           165 GOhm   10.7 GOhm
gate and outer diffusion on well   55 GOhm    3.6 GOhm
every terminal on a                164 GOhm   10.4 GOhm
=================================  =========  =========

The well tie takes two thirds of the resistance away. A pseudo-resistor's
dummies therefore sit on the net of the end they stand at with every
terminal, so no dummy channel joins the two ends. The well still carries no
current from a dummy, which was the aim of R2. ``tests/test_pseudo.py``
checks the ties from the drawn cell and from the subcircuit.

4.2 D2, thin-oxide pseudo-resistors at 85 C
-------------------------------------------

The plan builds the pseudo-resistors from sg13_lv_pmos devices and biases
their gates from a replica current (the plan, section 7.1). The
pseudo-resistor study (amplifier sizing document, section 5) shows that the
diffusion junction at the element's end conducts about 1 pS at ss 85 C, so no
thin-oxide element exceeds about 1 TOhm there, whatever its length or gate
bias, against the 1.93 TOhm budget. The thin-oxide gate current also flows
into the replica, which loses its loop at three of the four corners, and into
the gate-side node, which it shifts by up to 433 mV. The amplifier's
pseudo-resistors are therefore two-stage sg13_hv_pmos elements of 0.3/10 um,
replica-biased, which give 10.2 to 13.1 TOhm at every corner and at the fast
and hot crossing. The PMOS gates are held at their bias by plain elements of
the same size, whose corner sees the whole capacitance of the PMOS path.

4.3 D3, the OTA's second stage and its second DC state
------------------------------------------------------

The plan gives the OTA a class-A common-source second stage (the plan,
section 7.1). Drawn that way, with the NMOS gates tied to the outputs as the
pseudo-resistors tie them at DC, the OTA has a second DC state: both outputs
at ``vss``, the NMOS gates at ``vss`` with them, the NMOS pair off and the
PMOS pair pulling the first stage up to ``vdd``, which keeps the drivers on.
ngspice found this state from its default start in the ``op`` bench at tt.
Neither common-mode loop can leave it, because the first-stage loop acts on
the NMOS tail of a pair that is off, and the loads of the output loop carry
at most twice their current against drivers with 0.7 V of overdrive. A PMOS
clamp from each first-stage output to ``vss`` and a device that steals the
PMOS tail current while the first stage sits high were tried and did not
leave it either.

The drivers therefore form a differential pair on a shared 0.8 uA tail. They
can sink no more than that tail, so the loads lift the outputs and the NMOS
gates with them, and the OTA settles at its operating point from the default
start at every corner and crossing. The first stage's output common mode now
sits a driver gate-source voltage plus the tail's drop above ``vss``, so the
first-stage loop senses it with self-cascodes of driver replicas over their
own drop. The pair and its tail take the 0.8 uA that the plan gives the
second stage. The sizing now takes the drawn drivers (64/1 um a side) and
loads (16/5 um a side).

5. Review of the changed amplifier
==================================

The review of the changed amplifier (Design review of the plan, section
"Review of the changed amplifier") found four faults. Their state is listed
in the table below.

.. list-table:: Findings of the review of the changed amplifier
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - With the NMOS bulk on the substrate the NMOS tail has 115 to 133 mV at
       the three corners and 61 mV at ss 0 C, 1.08 V, and the sizing leaves
       out body effect.
     - high
     - The NMOS gate level and the output common mode follow a replica of the
       input NMOS (bulk on ``vss``) over a self-cascode drop, and ``vbp`` a
       replica of the input PMOS below ``vdd`` (amplifier datasheet, section
       1.2). The sizing prints the tails with body effect and the ss 0 C,
       1.08 V column.
     - ``op`` on the OTA schematic: NMOS tail 148 to 169 mV, PMOS tail 146 to
       184 mV at the three corners and the five crossings of
       ``signoff/lna_crossings.toml`` (amplifier datasheet, table 1.6). Rows
       ``tail_n_headroom`` and ``tail_p_headroom`` at 100 mV in
       ``signoff/lna.toml``, met on the schematic. ``tests/test_sizing.py``
       holds the headroom just past 100 mV. ``op``, ``ac``, ``noise``,
       ``lfp`` and ``startup`` of the amplifier at that crossing (amplifier
       datasheet, table 2.2): tails 153 and 146 mV.
   * - C2
     - The pseudo-resistor rectifies the 125 mV LFP swing and shifts the NMOS
       gate level by up to 38.7 mV.
     - high
     - The element is a plain stack of eight stages in two halves, each
       referred to its own outer end (gates and well on the output, and on
       ``vgn`` for the gate half), so its current is odd in its voltage
       (amplifier datasheet, section 2.2).
     - The gate-shift study (amplifier sizing, section 6) at every corner
       and crossing with its 300 s transient at ff 85 C, the row
       ``gate_shift_swing`` on its command bench, and ``lfp`` at the three
       corners and five crossings (amplifier datasheet, table 2.2).
   * - C3
     - From an unpowered state the gate nodes charge through femtoamperes,
       so the amplifier has no gain for 50 minutes to 3.6 hours.
     - high
     - A reset pin ``rst`` pulls every element gate to ``vss`` so that each
       stage conducts, and ties the PMOS gates to ``vbp`` (amplifier
       datasheet, section 2.3).
     - ``startup`` from 0 V at the three corners and five crossings: the
       1 kHz gain 305 ms after the ramp lies within 0.01 dB of the ``ac``
       gain (row ``startup`` at tt and ff_cold_high, amplifier datasheet,
       table 2.2).
   * - C4
     - A degenerated transconductor cannot tune the shaper far enough by its
       current.
     - medium
     - Not built yet: tuning on switched MIM units or a transconductor whose
       gm follows its current.
     - Open, with the shaper (``shaper:spec:low_corner`` and
       ``high_corner`` in ``signoff/pending``).

6. Review of the OTA
====================

The OTA's changes from the plan (the second stage, the replica DC levels and
the first-stage loop) went to one review that had no part in them, given the
requirements, the plan, the earlier review records and the OTA's netlist. Each finding below was shown with a short ngspice run on the kit's
models. These held in that review: both first-stage tails at every corner
and crossing and over 40 mismatch samples (126 mV or more), the supply
current (5.79 uA at most over 40 samples), every loop's margin at the corners
and crossings, with the tails 0.62 uA apart and over mismatch samples (69.8
degrees or more), the gain and low-pass corner of the closed loop (9.35 kHz
in the worst case), the noise (4.29 uVrms at ss_hot_low) and the
differential THD at +-150 mV a side (0.24 %). The findings and their state
are listed in the table below.

.. list-table:: Findings of the review of the OTA
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - With the NMOS gates tied straight to the outputs the differential
       loop has -75 degrees of margin at 2.9 MHz, because the OTA is
       compensated for a feedback factor near 1/101. A reset that shorts the
       pseudo-resistors through 1 kOhm or 1 MOhm leaves the amplifier
       oscillating, and it holds the gates at a wrong level when released:
       no gain at tt and ss 0 C.
     - high
     - For the amplifier's reset: each switch 10 MOhm or more, held for
       five time constants with the 7.5 pF gate (about 0.4 ms at 10 MOhm),
       or the gates reset to their bias levels in place of the outputs. The
       review's runs with 10 MOhm and 100 MOhm gave 39.9 dB within 4 ms at
       five corners.
     - Mended with the amplifier's reset, which holds each element at tens
       of MOhm (amplifier datasheet, section 2.3), and its ``startup``
       bench at every corner and crossing. The OTA's ``ota_op`` and
       ``offset`` benches read a DC point of that connection, which stays a
       valid operating point.
   * - F2
     - The output common mode rectified the 125 mV swing a side: +17.8 mV
       at tt and +10.5 mV at ss_hot_low, with 41 mVpp of ripple, because the
       output common-mode pairs rested off balance and saturated under the
       swing. The NMOS gates follow the shift.
     - medium
     - The second-stage tail now keeps its current (F3), and the sensing
       pairs are long 0.15/10 um devices in moderate inversion. The shift
       is now 2.6 to 8.5 mV and the ripple 6.5 to 22.8 mVpp over the corners
       and crossings (bench ``swing`` of ``signoff/lna_crossings.toml``).
     - Mended in part. The NMOS gates follow the output common mode at DC,
       so the remaining shift adds to the gate shift under the swing. With
       the ``op`` bound (7.6 mV at most) and the element's own term (C2) the
       sum stays under the 20 mV budget (amplifier datasheet, section 2.5).
   * - F3
     - The second-stage tail had 127 to 143 mV against a saturation voltage
       of 98 to 129 mV and left saturation with the tails 0.62 uA apart
       (84.5 to 92.2 mV) and over mismatch samples (84 mV).
     - medium
     - The drivers run at half the current density of the first-stage
       loop's sense devices (64/1 um a side), which adds about 20 mV to the
       tail at the same first-stage level.
     - Row ``cm1_range_tail2`` of ``signoff/lna.toml``: 101 mV or more with
       the tails 0.62 uA apart at the three corners and five crossings. The
       mismatch samples were not run again after the change.
   * - F4
     - ``ota_ac`` found no operating point at ss 0 C and printed no margins.
     - low
     - The deck sets gmin to 1e-15.
     - ``ota_ac`` at the five crossings prints every figure (amplifier
       datasheet, table 1.6).

7. Review of the amplifier
==========================

The amplifier schematic changed the plan in two places: the pseudo-resistor
became a plain symmetric stack with no replica-current gate bias, and a reset
pin was added. A draft of it went to one review that had no part in it, given
the requirements, the plan, the earlier review records and the netlist. Each
finding below was shown with short ngspice runs on the kit's models. These
held in that review: the high-pass row at every corner and crossing (0.35 Hz
at most), the gain, low-pass corner and current, the noise (3.40 to
5.28 uVrms at six corners), the LFP rows at three corners, the shift under
the swing at the hot corners (-3.8 to -6.4 mV with a 6 mV threshold offset
on either half), the peaking in reset, the charge injection at release and
the leakage on the PMOS gates. The findings and their state are listed in
the table below.

.. list-table:: Findings of the review of the amplifier
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - The draft tied the gate half's gates to the gate node through a pass
       switch whose net also held an off reset switch to a 0.3 V level. The
       off switch drew 0.5 to 1.3 fA from the gate node, which moved it
       110 mV below the output at tt.
     - high
     - The gate half's gates sit on ``vgn``, and no reset device has a
       diffusion on a gate node or on a net tied to one.
     - ``tests/test_lna_schematic.py`` (every diffusion on a gate node sits
       in the well of the net that holds it), and the ``op`` bound.
   * - P2
     - The draft's reset set the element gates to a replica level that
       makes each stage about 0.5 GOhm, which left the gate nodes near 0 V
       after 200 ms (no gain after release) because the stages next to a
       gate node at 0 V were off.
     - high
     - The reset pulls every element gate to ``vss``. The PMOS gate switches
       are 20/0.5 um, because at ss 0 C and 1.08 V ``vbp`` gives only 0.24 V
       of drive (a 2/0.5 um switch left 2.7 dB of gain missing at 305 ms).
     - ``startup`` at the three corners and five crossings (amplifier
       datasheet, table 2.2).
   * - P3
     - The ``op`` bench's gate shift, taken from the currents of the DC-only
       shorts, was numerical noise: those currents lie below ngspice's
       current tolerance and changed sign with gmin.
     - medium
     - ``gate_shift_mv`` is now the bound ``|out - vgn|``, which holds because
       every DC current at a gate node flows to the output or into ``vgn``.
     - ``op`` at the three corners and five crossings.
   * - P4
     - The DC-only shorts changed the high-pass corner at the cold corners
       (8.1 uHz and 1.5 mHz at ff_cold_high with +1 mV and -1 mV across a
       half).
     - low
     - The shorts now lie across every stage with 0.25 mV. The cold
       corners' corner stays far under the row either way.
     - ``ac`` at the three corners and five crossings. The remaining
       sensitivity at the cold corners is not quantified.
   * - P5
     - ``noise`` printed no NEF, because its second analysis could not read
       the high-pass corner.
     - low
     - The corner is copied to a vector of the current plot first.
     - ``noise`` at the three corners and five crossings.

8. Review of the OTA layout
===========================

The OTA's first layout went to one review that had no part in it, given the
OTA's layout issue, the plan and the datasheet's layout section. It built the
layout, ran DRC, LVS and extraction, and showed each finding with a test case
or a run on the extracted netlist. The top-level wiring was found symmetric
as drawn, and the gate nets had no supply or output wire within 2 um. The
findings and their state are listed below. The cases are in
``tests/test_lna_layout_review.py`` and the runs in
``blocks/lna/studies/ota_wiring``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 40 30

   * - case
     - finding
     - severity
     - change
     - runs and tests
   * - L1
     - Inside ``lna_in_n`` the ``gn_p`` gate strap ran 75.6 um beside the
       ``o1p`` drain strap across the gap between the two rows, and
       ``gn_n`` had no such neighbour (8.69 fF against 0.15 fF after
       extraction). With the extracted OTA in the amplifier's ``cm`` bench
       the CMRR at 50 Hz fell to 63.8 dB at tt with no mismatch, against
       the 70 dB of the CMRR stretch rows. ``lna_in_p`` and ``lna_drv``
       had the same fault.
     - high
     - The strap farthest from a MOS row of a matched record now carries the
       source or body that both letters share, so no drain strap faces a
       gate strap across a gap. The CMRR with the extracted OTA is 86.2 dB
       at 50 Hz at tt.
     - ``test_each_gate_strap_faces_the_mirror_drains`` for the three
       records. ``blocks/lna/studies/ota_wiring/cm_extracted.py`` on the
       ``cm`` run at tt with the extracted OTA, and ``coupling.py`` on the
       extracted netlist (no gate-to-drain difference above 0.5 fF).
   * - L2
     - ``lna_load`` and ``lna_cm2_tail`` hold two shared nets between their
       matched letters, one leaving at each edge, so their spines are not
       mirrored (``outp`` beside ``vdd``, ``outn`` beside ``vcm2``).
     - medium
     - Not changed. After extraction ``outp`` and ``outn`` differ by 4.1 fF
       to ``vcm2`` and 4.3 fF to ``vdd``.
     - Listed misses in ``test_spine_neighbours_of_matched_letters_are_mirrored``.
   * - L3
     - The floorplan check did not see Metal1 and Metal2, where the ring
       taps put ``vdd`` and ``vss``.
     - medium
     - Metal1, Via1, Metal2 and Via2 are in the check's layer stack.
     - ``test_a_supply_on_metal2_under_one_pair_stub_is_a_fault``.
   * - L4
     - A neighbour two tracks away (0.9 um) on one side only passed.
     - medium
     - A neighbour is any wire within 1 um. Two free track rows now separate
       the stub groups of a channel, which made the cell 7.2 um higher.
     - ``test_a_neighbour_under_a_micron_on_one_side_is_a_fault``.
   * - L5
     - A supply wire beside a gate net, not over it, passed.
     - medium
     - No ``vdd``, ``vss``, ``outp`` or ``outn`` wire may come within 1 um
       of a gate net's wire on its layer.
     - ``test_a_supply_beside_a_gate_net_is_a_fault``.
   * - L6
     - The datasheet did not say that the pair differences inside the
       records set the CMRR with the extracted OTA.
     - low
     - Datasheet section 1.8 gives the CMRR before and after L1.
     - The runs of L1.

The review did not probe the well and substrate ties of the lone devices. At
one intermediate layout, the amplifier's ``cm`` deck with the extracted OTA
settled in the OTA's second DC state (NMOS gates at 16 mV, both first-stage
outputs at 1.19 V) and printed 16.7 dB. With the final layout the same deck
finds the intended state without help and prints 86.2 dB. The amplifier's
benches on the extracted OTA belong to the amplifier's layout and are not
run here.

9. Review of the amplifier on its schematic
===========================================

The amplifier on its schematic went to one review that had no part in it
(Design review of the plan, section "Review of the amplifier on its
schematic"). It ran short transients of the amplifier at tt and found what
the benches could not see. The findings and their state are listed below.
The figures of the fixes are in the amplifier datasheet, sections 2.3, 2.6
and 2.7.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 40 30

   * - case
     - finding
     - severity
     - change
     - runs and tests
   * - A1
     - A 100 mV differential step at the inputs drives the outputs to the
       rails, and neither half of an element turns on under a large
       voltage. After 100 s at tt the differential output is still
       1.176 V.
     - high
     - While ``rst`` is high the outputs are shorted to each other by a
       4/0.45 um thick-oxide transmission gate, an NMOS on ``rst`` and a
       PMOS on ``rstb``, on the low-impedance outputs. A 5 ms pulse
       recovers the step to 39.93 to 39.95 dB and an offset of 0.12 mV or
       less at the three corners and the slow and cold crossings. The
       decks stopped with "timestep too small" at the reset edges, because
       a Newton update of the unlimited PSP models ran the element chains
       to nan. The ``recovery`` deck places breakpoints after each edge,
       and its comment gives the cause.
     - ``recovery`` at the three corners in ``signoff run
       signoff/lna.toml`` (rows ``recovery_diff_gain`` and
       ``recovery_diff_offset``), and at ss_cold_low and ss_cold_high
       with ``signoff/lna_crossings.toml``. Without the output short the
       same deck ends at -1176 mV at tt. ``tests/test_lna_amp_benches.py``
       holds the measurement on the behavioural reference, and
       ``tests/test_lna_schematic.py`` holds the two switch kinds.
   * - A2
     - After the same step a 5 ms reset leaves -241 mV of output offset,
       because a stage beside an output at 0.024 V has no gate drive.
       Found while mending it: at ss 0 C and 1.08 V ``vbp`` is 0.24 V,
       so the PMOS switch that ties each PMOS gate to ``vbp`` is off, and
       with the output short alone the step still ended at the rails
       (1058 mV).
     - high
     - The output short of A1 brings the outputs near their common mode,
       where every element conducts in reset. A 1/0.45 um NMOS in an
       isolated p-well on ``vbp`` ties each PMOS gate to ``vbp`` beside
       the PMOS switch. Every diffusion on a gate node still sits in the
       well that holds the node.
     - As A1. The ``startup`` bench prints the output offset at its gain
       window (row ``startup_offset``, 0.004 mV or less at tt and
       ff_cold_high).
   * - A3
     - A common-mode step of 100 mV takes a tail below the 100 mV
       headroom rows, and 200 mV takes the gain away.
     - medium
     - Not changed in the circuit. The datasheet states the step range:
       +-100 mV holds the gain rows without a reset at the three corners
       and at ss_cold_high, and +-200 mV is recovered by one 5 ms pulse.
       At ss_cold_low a -100 mV step without a reset gives 38.91 dB, a
       miss at a crossing, which is listed.
     - ``recovery`` rows ``recovery_up100_gain``, ``recovery_down100_gain``,
       ``recovery_up200_gain`` and ``recovery_down200_gain`` and their
       offsets at the three corners; the crossing runs as for A1.
   * - A4
     - Each input pin carries about 15 pF, so an electrode of 2 MOhm at
       1 kHz takes the gain below 39 dB.
     - medium
     - Not changed in the circuit. The datasheet gives the pin impedance
       (10.7 MOhm at 1 kHz at tt) and the gain against the electrode
       impedance. A 1 MOhm electrode leaves 39.09 to 39.25 dB at the three
       corners.
     - ``electrode`` (row ``electrode_gain``) at the three corners, and
       with ``signoff/lna_crossings.toml`` at the five crossings.
   * - A5
     - The sign-off time leaves no room for the extracted amplifier
       (``lfp`` at ss_hot_low 1078 s, ``ota_ac`` on the extracted OTA 310
       to 718 s a corner).
     - high
     - Open. It is the amplifier's sign-off cost issue, taken next.
     - None yet.

The review's lesser remarks were taken up as follows. The kit's ``cap_cmim``
has no leakage, which the datasheet states with the gate-shift figures.
``spike`` was rerun at the reltol of 1e-5 that ``lfp`` uses at the three
corners and agreed within 0.0004 dB, so it keeps the default (datasheet,
section 2.4). The offset left after the start-up reset is now printed by
``startup``.

9.1 Review of the changed reset
-------------------------------

The output short and the NMOS on the PMOS gates went to one more review that
had no part in them, given the requirements, the plan, the datasheet and the
``recovery`` bench. It ran single-amplifier transients with the breakpoints
of ``recovery`` and the project's ``ac``, ``op`` and ``startup`` benches on
copies of the amplifier netlist. Its decks stayed outside the project. The
findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 40 30

   * - case
     - finding
     - severity
     - change
     - runs and tests
   * - B1
     - A reset released during a 5 mVpp LFP at 10 Hz stores the input at the
       release: -232 mV of output offset at tt and -224 mV at ss_hot_low
       against -0.13 mV without a reset, decaying with the high-pass time
       constant. The ``recovery`` bench releases on DC inputs and cannot
       see it.
     - medium
     - Not changed in the circuit. The datasheet (section 2.6) states that
       the reset stores the input at the release and that the reading
       system must release it on a quiet input. A release that sweeps the
       corner down gradually is left for the stretch attempts.
     - None in the project; the review's runs at tt and ss_hot_low.
   * - B2
     - The shortest pulse that recovers the 100 mV step lies between 0.5 and
       1 ms, and nothing stated it. At 0.5 ms the outputs read only 16 to
       20 mV apart at the release, yet the amplifier drifts back off.
     - low
     - The datasheet states a minimum of 1 ms and an on-chip delay of 5 ms
       at its fast corner.
     - None in the project; the review's runs at tt, ss_hot_low,
       ss_cold_low and ff_hot_low.
   * - B3
     - A deck with 2 ms ``rst`` edges and breakpoints only at their start
       stopped with "timestep too small" partway up the edge.
     - low
     - The comment of ``recovery.sp`` says that a slower edge needs
       breakpoints along its whole ramp.
     - None in the project.

Cases that held: a -100 mV and a +500 mV differential step, 100 mV
differential with +-200 mV common mode, the output common mode and both
tails at the end of every reset (146 to 184 mV), charge injection at
ff_hot_low (-0.03 to -0.08 mV after the release), a planted 1.62 mV offset on
the NMOS pair, which the reset stores with or without the output short, the
``ac`` and ``op`` figures at ff_hot_low and ss_hot_low with and without the
new switches (equal to four digits, so their off leakage does not move the
high-pass corner), ``startup`` at ss_cold_low and ff_hot_low, and a single
5 ms pulse after a start-up without reset. A long transient of the PMOS gate
level with the switches off was not run.
