.. ----------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ----------------------------------------------------------------------

==========================
Arlume design notes
==========================

Each note records a failure met while the channel was designed, what caused
it and what was done. Figures are from ngspice on the schematic netlists
(xschem, kit models of ``libs.tech/combined``) unless a note says otherwise.
A figure that names a command comes from that command; the others come from
one-off ngspice decks on a block or on the channel, run while the failure
was being found and not kept in the project, so they record the failure
and are not results of the design.
Notes whose fix is still open name the row of ``signoff/pending`` that keeps
them visible.

1. Device multipliers
=====================

1.1 Fingers do not copy current
-------------------------------

The first cut drew current copies as one device with ``nf`` fingers. The
kit's ngspice models pick their bin from the total width, so a finger does
not carry the current of a one-finger unit. With ``L = 4`` and
``Vgs = 0.25 V`` an ``nfet_01v8_lvt`` of ``W = 2`` carried 0.71 nA, while
``W = 4, nf = 2`` carried 1.26 nA and ``W = 8, nf = 4`` 3.66 nA. The
``pfet_01v8_lvt`` bins were worse (``W = 8.4, nf = 3`` carried 1.3 times one
finger, not 3 times). The bin of ``W = 6, nf = 3`` also stopped the run with
``Pclm = -0.635 is not positive``.

Fix: every copy is a unit device with ``nf = 1`` and a multiplier. The kit's
xschem symbol writes ``mult`` as ``m``, and ``m = 3`` gave exactly three times
the unit current. Copies made with ``m`` share one mismatch draw, so the
mismatch run over-states the spread of multi-unit devices.

1.2 PMOS unit at the fast, hot corner
-------------------------------------

The PMOS unit was first ``W = 2.8, L = 3``. At ff, 70 C it carries its
0.5 nA at ``Vsg = 8 mV``, so every diode-connected PMOS (the mirrors of the
replica error amplifier, the S servo and the CMFB amplifier) sat in triode.
The error amplifier's mirror gave 0.33 nA against 1.56 nA in its output
device, and the replica output settled 62 mV below VN.

Fix: the unit is ``W = 1.4, L = 6``, a quarter of the ``W/L`` at the same
area. Its ``Vsg`` at 0.5 nA is about 0.06 V at ff, 70 C and 0.38 V at ss,
0 C, which leaves about 0.07 V to either rail at the supply's ends.

2. Second stage
===============

2.1 Nulling resistor of the Miller capacitors
---------------------------------------------

The nulling resistor was an ``nfet_01v8_lvt`` of ``W = 0.42, L = 2`` with
its gate at VDD. Its source sits at stage 1's output (about 0.24 V), so it
conducted in weak inversion at several GOhm and disconnected the Miller
capacitors above a few tens of Hz. The 32 dB response dipped to 29.7 dB at
100 Hz and rose again to 30.9 dB at 3 kHz, and the -3 dB point read 7.3 kHz.

Fix: ``W = 4, L = 1``, near ``1/gm`` of MN3. The 32 dB range then reads
158 Hz, with no shelf.

2.2 Upper -3 dB point after the PMOS resize
-------------------------------------------

With the new PMOS unit the 32 dB upper -3 dB point fell to 146 Hz at tt.
The Miller capacitors were cut from 9 to 7 units a side, which gives 188 Hz
with 105 degrees of differential phase margin in the 20 dB range.

3. Common-mode loops
====================

3.1 Regenerative path through RFB
---------------------------------

With RB of two LVT pairs and RFB of ten, the outer common-mode loop read
positive feedback at DC (a return ratio of +70 dB at -169 degrees). The
feedback resistors carry the output common mode back to X, and that path
beat the outer loop's own gain. Forcing XB at its operating point showed
the channel latching with both outputs at VSS.

Fix: RB is one pair and RFB twenty pairs a side, so the regenerative share
at DC is a twentieth. The outer loop then reads -4 degrees at DC. The
differential DC noise gain is 21, so the input pair's offset appears 21
times larger at the output.

3.2 Phase margins of the nested loops
-------------------------------------

The common-mode feedback, outer, replica and servo loops are nested. Each
loop's return ratio is small at DC, where another loop overrides it, and
crosses unity twice. The stability bench therefore takes the smallest
margin over every crossing. At tt in the 20 dB range the margins are 36
degrees (common-mode feedback), 41 degrees (outer) and 28 degrees (replica),
and the regenerative common-mode path peaks at +2.5 dB. A voltage step on
VB moves the main pair's common mode, which returns to S through CS and
cancels most of the replica loop's gain above the servo's crossover.
Still open: ``arlume:spec:pm_cmfb``, ``pm_outer_cm``, ``pm_replica``.

3.3 Narrower CMFB inputs
------------------------

The CMFB amplifier's inputs are NMOS devices with their gates at VMID, not
at VN, so their current is not a copy of IREF. At ff and 27 C they carried
12.8 nA a branch against 1.5 nA planned, and the supply current read 106 to
110 nA against the limit of 100 nA. Inputs of a quarter width were tried.
The CMFB loop then lost gain, the outer loop turned positive at DC, and the
channel oscillated at 11 Hz at tt. The change was withdrawn. Still open:
``arlume:spec:idd_hi``, ``arlume:spec:idd_lo``.

3.4 Filtered CMFB reference
---------------------------

VMID is the reference electrode's return, so the input common mode reaches
the CMFB reference through the electrode network (40 pF of CIN against
VMID's source resistance of about 40 MOhm). A reference filtered through an
LVT pair and 1 pF was tried. The operating point at tt in the 20 dB range
then failed to converge, and the change was withdrawn.

3.5 Sense ratio raised towards 0.95
-----------------------------------

The sense capacitors of 6 units a side give k = 0.83 at tt (``signoff sim
signoff/arlume.toml channel --corner tt``, schematic, figure sense_k, at
10 Hz; 0.83 from 10 Hz to 100 kHz), against 0.95 asked. S's load is about
1.2 pF: the replica PMOS gate and the replica's body capacitor in series
with its well. Four variants were run with the stability bench at tt in
the 20 dB range (schematic); k is the channel bench's sense_k at tt:

==============================  =====  ==========================================
Variant                         k      Margins: CMFB / outer / replica (peak)
==============================  =====  ==========================================
CS 6, replica 10 units (kept)   0.83   36 / 41 / 28 deg (+2.5 dB)
CS 12, replica 10 units         0.91   30 / 32 / 21 deg (+3.2 dB)
CS 6, replica 4 units           0.90   20 / 22 / 20 deg (+10.3 dB)
CS 12, replica 4 units          0.95   16 / 17 / 15 deg (+10.7 dB)
==============================  =====  ==========================================

Cause: the outer common-mode loop moves X's common mode, and above the S
servo's corner S carries that movement to the replica, whose loop moves VB
to cancel its effect on stage 1's output. The closer k is to 1, the less
gain the outer loop keeps between the S corner and its own crossover, so
the nested loops lose margin. A smaller replica also lowers its own loop's
second pole at YR. The variants were withdrawn. Still open: the review's
k >= 0.95 together with the margins. Revision 2 of the plan drops that
target: the channel bench keeps printing sense_k, and PSRR and the
function with ripple judge it.

4. Start-up
===========

4.1 X and S reach their operating points through pseudo-resistors
-----------------------------------------------------------------

After a 1 ms ramp at tt, X's common mode was still 42 mV below VA, S was
73 mV low and XB sat at VSS after 100 ms. An LVT pair with its gates on its
sources carries at most the off current of one device, however large the
drop across it, so the outer loop and the servo can push X and S only at
millivolts a second.

Fix: a start-up timer in the core and in the CMFB cell (a MIM capacitor
from VDD and a 50 pA sink at VN) holds a node ST high for about 7 ms after
the ramp. ST turns on NMOS switches across RB, the S pseudo-resistor and
the sense pseudo-resistors. When ST has fallen to VSS each switch has its
gate 0.07 V (ss) to 0.47 V (ff) below its channel, so its leakage is far
under the pseudo-resistor current.

With the switches X follows the outer loop within milliseconds, but the
common-mode loops then enter a limit cycle: the output common mode swings
between the rails at about 25 Hz and VMID moves by 40 mV. Still open:
``arlume:spec:startup``.

5. Corners
==========

5.1 Slow, cold corner
---------------------

At ss, 0 C, 0.45 V no operating point converges (gmin stepping and source
stepping fail; ngspice's transient fallback ended out of regulation before
the benches turned it off, note 6.2). A
40 ms transient from a supply ramp shows why: S wants about 0.07 V, X stays
at 0.147 V with XB at 0 V and stage 1's outputs at VSS. RFB pulls X towards
the output common mode and RB, being a pseudo-resistor, cannot carry more
than its off current to oppose it. Still open for every row at ss.

5.2 Lower -3 dB point at ff, 70 C
---------------------------------

An LVT PMOS pair of ``L = 20`` (the longest the kit's models accept) falls
from 0.66 TOhm at tt to 3.9 GOhm at ff, 70 C. Twenty pairs and 0.5 pF give
0.021 Hz at tt but 4.3 Hz at ff. About 125 pairs a side would meet 0.7 Hz.
An NMOS pair in the substrate, with the body effect of its 0.24 to 0.47 V
level, spreads only 2.5 times over the corners (10, 5 and 2 TOhm at ss, tt
and ff) but leaks about 20 fA from each diffusion to the substrate. Still
open: ``arlume:spec:fl_hi``, ``arlume:spec:fl_lo``.

6. Simulation
=============

6.1 Pseudo-resistors and gmin
-----------------------------

Pseudo-resistors of standard or high threshold devices carry currents under
ngspice's resolution and gave no convergent operating point. LVT pairs
converge with gmin at 1e-16. Ten times lower gmin moves X by 0.30 uV, S by
0.31 uV and the lower -3 dB point by 0.03% at tt (``make gmin``,
schematic); at ss the run has no operating point (note 5.1).

6.2 Transient fallback of the operating point
---------------------------------------------

When Newton iteration, gmin stepping and source stepping all fail, ngspice 45
runs a 10 us transient and takes its last point as the operating point. In the
last CI run before the fix (``signoff run``, schematic) the fallback finished
in five runs: ``function`` at ff in the 20 dB range, ``idd`` (27 C, 0.5 V) at
ff in the 20 dB range and at ss in the 32 dB range, and ``startup`` at ss and
ff. Each point ended out of regulation, and only that check kept it from giving
a figure. A fallback point inside the regulation window would have given a
figure from an unsettled circuit.

Fix: every bench, and the stability bench's deck, turns the fallback off
with ``optran 1 1 1 0 0 0`` before its first ``op``, so an operating point
that stepping cannot solve stops the run with no value.

7. Revision 2 of the bias
=========================

Revision 2 of the plan is the channel of this tree. Its cells hold: the
pair's NMOS split into a main part on VB and a trim part on VT, RB from X
to VA, VB's feed-forward capacitor of 50 units from VDD, a
VA reference of four PMOS diode units on five sink units (note 7.7), one
pseudo-resistor pair from it to VA, a buffered
start-up timer, two-way start-up bypasses, a vmid start-up branch and the
CMFB amplifier with a tail copied from VN. The core is drawn (Magic Tcl,
``layout/core.tcl``) and the channel's benches simulate it extracted.
Its schematic, ``cells/core.sch``, is drawn by hand for reading and is the
reference of the core's LVS.

7.1 Operating point with teraohm nodes
--------------------------------------

With 125 LVT pairs a side in RFB no operating point converges at tt,
even at gmin 1e-12. A chain of LVT pairs between two sources converges at
ss, 0 C, with up to three pairs of ``W = 0.42`` and fails with four; it
also fails when started from exact nodesets, so the failure is Newton's,
not the circuit's. At ss each pair carries about 6e-17 A at 10 mV, near
the model's own residual current at zero drain voltage.

Three attempts were recorded:

1. Solver settings. reltol 1e-6 to 1e-2, vntol to 1e-4, abstol to 1e-20,
   itl1 to 1e5, pivtol, KLU, gmin 1e-14 to 1e-20, nodesets from a
   start-up transient and a DC sweep that releases the start-up state.
   At ss none converged; the sweep stops where the bypasses open.
2. RFB as a tee (two arms of three pairs and a shunt of thirteen pairs to
   the servo's output, 123 pairs' worth). tt and ff then converge
   (``channel``: fl 0.0034 Hz at tt and 0.53 Hz at ff in the 32 dB range,
   fH 189 Hz and 251 Hz), ss does not.
3. NMOS pseudo-resistors with their wells on their terminals. A pair
   spreads 330 times from ss to ff against 43,000 times for the PMOS
   pair, so four pairs replace the tee. ss then converges at reltol 1e-3,
   but tt does not.

Which settings converged changed with any edit of the circuit, the supply
at time zero or the mismatch sample.

4. Device bypass off and a coarser voltage tolerance. Two causes were
   found in a chain of pairs at ss, 0 C, run by pure Newton
   (``optran 1 0 0 0 0 0``). First, ngspice skips the evaluation of a
   device whose terminal voltages moved by less than the tolerance
   (``bypass``), and judges its current against abstol, 1 pA, so every
   pseudo-resistor is skipped and Newton stalls; ``bypass=0`` fixed a
   chain of 16 pairs. Second, the model's current near zero drain voltage
   moves in steps of about 6e-19 A, which against 1e-13 S is several
   microvolts on each inner node, and with it Newton never meets the
   default vntol of 1 uV: the inner nodes of RB and of the tee's arms
   changed by 20 to 90 uV between iterations while every other node had
   settled. ``bypass=0`` is in the configuration's options, and every
   bench finds its operating point with vntol 1 mV, reltol 1e-3 and
   itl1 500. The transients then step at reltol 1e-4, because at 1e-3
   the ripple edges ended in "timestep too small" on the extracted core.
   With these the channel's operating point converges from scratch at tt,
   ss and ff in both ranges, and in all 20 psrr mismatch samples at tt.
   ``reset`` restores the netlist's options, so the benches set them again
   after each one.

The differential output's DC is the least defined figure of such an
operating point: X1 - X2 is settled only to about a millivolt, and it
reaches the outputs about ten times or more. A mismatch sample's output
offset moved by tens of millivolts between netlists that differ only in
the order of their lines.

7.2 X's DC against its frozen start-up value
--------------------------------------------

RB and RFB are frozen after start-up, so X keeps the value that the
bypass gave it (VA), while the operating point puts it at
VA + (VMID - VA) RB / (RB + RFB). With RFB a single chain and RFB/RB = 10,
as planned, that is up to 14 mV at ss and ff, outside the 5 mV of the
start-up check, so RB was first made three pairs, a fortieth of RFB. The
pair's offset then reached the outputs about 40 times, up to 100 times in
mismatch samples, and 4 of the 20 psrr samples left regulation (outputs
177 mV apart in sample 1). RFB is now a tee whose shunt to SB takes the
DC current from the output, so X's share of the drop is small, and RB is
twelve pairs, a tenth of the tee's 123 pairs' worth. ``channel`` gives
x_va_mv of 2.0 mV at tt, 0.25 mV at ss and 0.97 mV at ff (extracted
core).

With RB of twelve pairs some psrr samples still left regulation, their
output common mode 35 to 60 mV below VMID. The start-up bypasses of the
output common-mode sense (W = 2, L = 0.5) leaked more than the sense's
pseudo-resistor pairs, so at a large differential offset CM no longer sat
at the outputs' mean. They are now long and narrow (NMOS L = 8, PMOS
L = 20, W = 0.42), and all 20 samples stay in regulation.

7.3 Loop order and the common-mode limit cycle
----------------------------------------------

The first run of revision 2 held a common-mode oscillation at 2.85 kHz
with the outputs swinging 110 mV (``function`` at tt without ripple). The
stability bench showed the outer loop crossing at 6.3 kHz and the replica
loop at 2.8 kHz with 25 degrees. An error amplifier and an outer amplifier
of about 50 pA brought both under 300 Hz, but the regenerative path
through CF then peaked at +17.8 dB: with VB held by its feed-forward
capacitor the replica no longer cancels X's common mode in stage 1.

Fix in the revision-2 cells: capacitors from VT to Y1 and Y2 (two units
each), so that stage 1 holds its own common mode through VT above the
outer loop, with the trim part at four fifths of each NMOS. At tt in the
20 dB range the stability bench then gives 103 deg (differential), 35 deg
(CMFB), 90 deg (outer) and 73 deg (replica) with a +2.8 dB regenerative
peak, and ``function`` gives 0.24 dB and 0.10 dB of gain error with
ripple in the two ranges. ``pm_cmfb`` is still short of 45 deg.

The CMFB loop's 35 deg came from stage 1's own common-mode loop. The
outputs' common mode returns to X through CF, CBANK and RFB and comes back
through both stages, a positive loop with 48 dB of gain at DC that crosses
one near 7 kHz at tt in the 20 dB range (found with CMC and VT held at AC
in scratch decks). The CMFB loop's crossover at 0.8 kHz lay inside that
band, where the common-mode loop still had a gain of 1 to 4. CX (2 pF from
CMC to VDD) held the crossover low: with it removed the crossover moves to
3.6 kHz at tt, and with the CMFB tail halved to one MND unit the margin is
59 deg at tt, 77 at ss and 75 at ff (20 dB range), and the regenerative
peak falls to -1.2, -10.2 and -12.0 dB.

The differential loop had 19.6 deg at ss because stage 2's nulling device,
an NMOS with its gate on VDD and its source on Y, has 0.15 V of gate drive
at ss, 0.45 V: it measured 14 GOhm there against 36 MOhm at tt and
148 kOhm at ff, which cut CC off and left a 7 dB peak at 2 kHz in the
32 dB range. It is now a PMOS (W = 10, L = 1) with its gate on VSS, whose
drive is Y itself: 130 MOhm at ss, 19 at tt and 3.6 at ff, and CC is
3 pF. pm_diff is 81, 60 and 72 deg at tt, ss and ff (``stab --schematic``
in the 20 dB range), and fH in the 32 dB range is 226, 163 and 285 Hz
(``channel``, extracted core). The margin at ss follows the output offset
of the operating point (55 deg at 28 mV, 34 deg at 48 mV in variants of
the nulling device), so it is not a guaranteed figure in mismatch.

7.4 Start-up of revision 2
--------------------------

The 1 ms ramp lifts VB through its 25 pF feed-forward capacitor to about
VDD, and a 50 pA error amplifier needs over 100 ms to bring it back, while
the servo drives VA to VDD meanwhile. A start-up bypass from VB to VN
holds VB at its operating point until release.

With the loops of note 7.3 as they were, stage 1 latched after the release
at about 13 ms (``startup`` at tt in the 20 dB range): the output common
mode fell to 15 mV, YR jumped to 0.49 V and VMID, which carries both CIN,
dipped 60 mV. The error amplifier pumped VB up during each excursion of YR
(its output current grows exponentially with YR) but pulled it down only
with its fixed 50 pA, and VB ratcheted to 0.28 V. A trial with a tail on
the error amplifier's pair kept VB within 10 mV but did not remove the
excursion; it is not in the core.

With the CMFB loop and stage 2 of note 7.3 the release no longer latches.
After 100 ms (``signoff sim signoff/arlume.toml startup --corner tt,ss,ff
--at gain=0 --schematic``) the output common mode is within 2 mV of its
operating point at every corner, but two things are still wrong:

- X and VA keep the values that the bypasses gave them, which differ from
  the operating point: X's common mode ends 8.1 mV (tt), 22.3 mV (ss) and
  -48.3 mV (ff) away. During start-up VA equals SB, the servo's diode
  reference, which lies 10 to 25 mV from the operating point's VA.
- The replica loop does not recover from the frozen VA: the bench
  reports YR 114.9 mV low at tt and 47.7 mV low at ff, and VB 16.1 mV low
  at ss. At tt VB stays 6 mV above its operating point with YR near VSS,
  where the error amplifier should pull it down; the reason is not yet
  found.

Note 7.7 continues with the causes of both.

7.5 Revision 2 at the three corners
-----------------------------------

``signoff run signoff/arlume.toml`` with the drawn core extracted (the
stability bench on the schematic core) meets gain_hi, fh_hi, fl_hi,
noise_hi, psrr_hi, idd_hi, idd_lo, x_at_va and every phase margin at tt,
ss and ff; the README gives the figures. Still open:

- fl_lo at ss: in the 20 dB range the gain rises from 20 dB at 100 Hz to
  30 dB at 3 kHz with the extracted core, so the -3 dB points are read
  around that peak (1695 Hz). Note 7.10 gives the cause, which is the
  bank's T-switch, and the three attempts on it.
- startup and x_settle (note 7.4); since met at tt and ss, and open at ff
  (notes 7.7 to 7.9, 7.14).

The transients are slow on the extracted core: a ``function`` run of
0.2 s takes 20 to 35 minutes, about 200,000 time points, some 500 for each
ripple edge, against a few minutes on the schematic netlists. ``function``
and ``thd`` are allowed 60 minutes a run in ``signoff/arlume.toml``.
``.ci/run`` on a fresh clone of that revision took 59 minutes on eight
cores, the thd run alone about 40 minutes.

7.6 Mismatch
------------

``make mc`` runs 100 fixed-seed samples at tt in each range on the
schematic netlists (``tools/mc.py --samples 100 --schematic``): for each
sample the ``channel``, ``idd`` and ``startup`` benches, one line a
sample, and the counts of samples out of regulation and of samples that
latch (X's common mode over 15 mV or the outputs' over 50 mV off their
operating point at the end of the ramp or of a latched start).

The last whole run was made with the NMOS bypasses of note 7.13 and
before the output short of note 7.15, which is off outside the start-up,
so its ``channel`` and ``idd`` figures stand for this revision; its
start-up counts do not. Over the samples with a value:

.. list-table::
   :header-rows: 1

   * - Figure
     - 32 dB range
     - 20 dB range
   * - Gain at 10 Hz
     - 30.99 to 31.91 dB
     - 19.74 to 19.97 dB
   * - Upper -3 dB point
     - 250 to 312 Hz
     - 1048 to 2013 Hz
   * - Lower -3 dB point
     - 0.0015 to 0.0035 Hz
     - 0.00039 to 0.00089 Hz
   * - VT
     - 0.242 to 0.250 V
     - 0.242 to 0.250 V
   * - YR (VN is 0.240 V)
     - 0.224 to 0.255 V
     - 0.224 to 0.255 V
   * - Supply current
     - 62.8 to 77.4 nA
     - 63.0 to 77.7 nA

Failures, as the run printed them:

- Sample 77 is out of regulation in both ranges: its operating point has
  the outputs at 0.416 and 0.184 V, 231 mV apart, from 2.8 mV between X1
  and X2; the pair's offset reaches the outputs about eleven times (G1),
  and this sample's offset takes them out of the regulation window. No
  gain or corner is printed for it.
- Sample 37 has 30.99 dB in the 32 dB range, under the 31 dB of gain_hi,
  with its lower -3 dB point at 0.0015 Hz.
- Start-up, before the output short: 90 samples of the 32 dB range and 84
  of the 20 dB range ended with the outputs' common mode more than 50 mV
  off (note 7.15 gives the cause); the rest came back, with some node
  more than 5 mV off at the end (YR up to 12.4 mV low). With the output
  short the three first samples of each range come back (note 7.15); the
  whole run has not been repeated since, so the count of latching
  samples for this revision is not known.
- psrr_hi's own 20 samples (``signoff run``) stay met: 47.0 to 56.9 dB.

7.7 Start-up against the operating point
----------------------------------------

The start-up bench judges the 1 ms means of the bias nodes after the ramp
against the operating point, with the 20 mV ripple on the rail. Four causes
kept them apart after note 7.4, found in one-off decks on the channel at
tt (copies of the ``startup`` run with nodes added to the record).

1. The replica's output swung with the ripple. The feed-forward of VB
   matches the PMOS and NMOS steps to about 1% at tt, and YR, a node of a
   few hundred femtofarads, integrated the remaining 56 pA for each half
   period: it swung between 0.03 and 0.32 V every millisecond. The error
   amplifier's input is exponential, so it answered the mean of
   exp(YR), not of YR: VB settled 4 to 9 mV off and the mean of YR 110 mV
   below VN. CYR (four MIM units from YR to VB) now makes the replica a
   Miller stage. Its AC conductance holds YR within about 4 mV, and the
   replica loop crosses at the error amplifier's transconductance over
   CYR.
2. Charge of the bypass gates reached frozen nodes at the release. The
   PMOS bypasses had their wells on X, VA and the sensed common mode, so
   STB's full-rail step coupled about 70 fF of gate capacitance into them:
   VA rose 4.7 mV, X 2.7 mV, and the output common mode fell 10 mV at tt
   (no ripple). Their wells are now on SB in the core and on the outputs in
   the CMFB, and the output common mode ends within 1 mV.
3. The servo rectified the ripple. It compared a copy of VB's current
   with VN's, and VB carries the rail's steps by design, so the current
   into SB swung 1.7 times each half period; with X and VA on SB through
   the bypasses SB slewed and its mean moved 10 mV at tt and 23 mV at ss.
   Its gain of about 20 also turned the millivolts between VB and VN during
   start-up into tens of millivolts on VA. SB is now an open-loop
   reference (note 7.8), and VA is within 3 mV of SB during start-up at
   tt.
4. The error amplifier fought the VB bypass. During start-up the replica
   is off balance and the amplifier pushed up to 9 nA into VB, which the
   bypass passed into VN; at ff VN stood 37 to 47 mV high for 4 ms, which
   moved every copy of IREF, advanced the timer to 2.2 ms and pulled SB
   40 mV low. A series PMOS in the mirror's output and a clamp of PG
   (``L = 4``) were tried: both leak at ff, 70 C, the clamp so much that
   the operating point left regulation (VB 23 mV below VN). MEA2E now
   opens the amplifier's sensing branch while STB is low, and VN stays
   within 1 mV.

The timer's inverter switched at 0.15 V at ss, 0.26 V at tt and 0.34 V at
ff, so the release came at 28, 13 and 2.2 ms. Its PMOS is now a current
source from a one-unit reference (MTD, MTS), which puts the threshold near
VN + 25 mV at every corner, and MST is twice as long: the release comes at
24.4 ms at tt and 22.6 ms at ss. The vmid start-up branch has forty copies,
so VMID is within 7 mV at 10 ms at ss.

A long VB bypass (``W = 0.42``, ``L = 4``), meant to let VB keep the
ripple during start-up, left VB 88 mV high at 20 ms at ss, and the channel
latched after the release. It is not in the core.

7.8 VA reference
----------------

SB is a PMOS diode of four units (MSD and MSV4) on a sink of five VN units
(MSV5 and MSV1), always on. Four diode units drive X1, X2 and VA (about 60 pF)
through the bypasses and follow the ripple without slewing. The fifth sink unit
makes up what the sinks lose at ss, where SB sits 50 mV above VSS: with four,
VB sat 4.7 mV under VN at ss (about 15% less current in the pair) and fH in the
32 dB range fell to 155 Hz (``channel --schematic``). A start-up boost switched
at the rails was tried first; its PMOS switch (``W = 2``, ``L = 1``) leaked
0.39 nA at ff, 70 C, so the replica carried 55% of its copy and fH fell to 157
Hz at ff, and a longer switch (``L = 2``) dropped too much at ss, where SB then
started 16 mV low.

The operating point's VA is set by femtoamps: the junctions of the NMOS
bypasses leak 1.25 fA each to VSS at tt, and the one pseudo-resistor pair
from SB to VA (two before) carries that with a few millivolts. The
transient keeps the value of the start-up instead, so the start-up bench
compares a node that is frozen after the release with a value that it
would reach in hours.

7.9 VMID at the release
-----------------------

VMID carries the reference electrode and, through the electrodes, both CIN;
X is frozen once its bypass opens, so any step of VMID at or after the
release stays on X. Two faults of the vmid start-up branch, found on the
stand-alone cell (``.op`` with the branch on and off) and in ``startup``
runs at tt with the ripple off:

1. The branch's PMOS enable was driven from STB, which the timer lets rise
   over about 2 ms, and its NMOS enable from ST, which falls in
   microseconds. During the release the NMOS half was alone on VMID, which
   rose 66 mV; through the electrodes and CIN X rose 36 to 42 mV while its
   bypass was half open, and kept part of it.
2. Once off, the enables (``W = 8``, ``L = 0.5``) still leaked through the
   forty branch copies: VMID with the branch on against off moved 3.5 mV
   at tt, 0.3 mV at ss and 26.5 mV at ff, and X took that after the
   release.

Both enables now come from ST, the PMOS one through a local inverter
(MVIP, MVIN), so the two halves open within 20 us of each other. The
branch's gates are switched rather than tied: while ST is high they sit
on VMID (MGPN, MGPP, MGNN, MGNP), after it at the rails (MGPU, MGND), so
each branch device is off in series with its enable. The enables are
``W = 16``, ``L = 2``: the on-state drop of the PMOS one is 1.1 mV at tt
and 6 mV at ff, and the branch moves VMID by 0.8 mV (tt), 0.2 mV (ss) and
5.1 mV (ff) between on and off (stand-alone ``.op``, schematic).

The operating point's VA sits 2.7 mV (tt), 1.1 mV (ss) and 1.7 mV (ff)
below SB: the junctions of the NMOS bypasses leak to VSS through the RS
pair (note 7.8). That is left as it is.

7.10 Lower -3 dB point at ss in the 20 dB range
-----------------------------------------------

In the 20 dB range at ss (0 C, 0.45 V) the differential gain is 20 dB up
to 10 Hz, rises to 28 dB at 200 Hz and peaks at 29 dB at 3.2 kHz
(``signoff sim signoff/arlume.toml channel --corner ss --at gain=0
--schematic``); the -3 dB points are read around the peak, fl 1802 Hz and
fH 4295 Hz. The cause is the bank's series switch: its transmission gate
sits at the output common mode, 0.204 V (operating point of that run),
with 0.45 V of supply, so its NMOS has 0.25 V of gate drive and its PMOS
0.20 V, both well below threshold at 0 C. Its resistance, near 2 GOhm, meets the bank's 1.5 pF
near 50 Hz, and above that the bank drops out and the gain goes towards
the 32 dB range's.

Three attempts, each on the schematic netlists at ss in the 20 dB range:

1. The T-switch at ``W = 4``, ``L = 0.5``: fl 1957 Hz.
2. The T-switch at ``W = 10``, ``L = 0.5``: fl 2607 Hz. The switch's
   resistance falls, but the bank's corner is still in the band and the
   peak at a few kilohertz grows.
3. The bank split into two halves of six units in series (X to KA, KB to
   the output), with an NMOS switch between KA and KB and a second one
   from KB to VSS for the 32 dB range, both at VSS potential so that the
   gate has the whole supply, and a pseudo-resistor pair holding KA at
   VSS. At ss the band from 0.1 to 100 Hz was flat at 20 dB, but the off
   grounding switch (LVT, ``W = 1``, ``L = 0.5``) shunts the undriven
   middle node: 66 GOhm at tt and 3 GOhm at ff, 70 C for a millivolt
   across it. Below the corner that it makes with the halves' 6 pF the
   bank drops out and the gain rises to 32 dB: at tt a shelf of 31.7 dB
   from 0.01 to 0.03 Hz (fl read 0.0032 Hz, fH 0.117 Hz), at ff 25.3 dB
   at 10 Hz. A standard-threshold switch (``W = 0.42``, ``L = 8``) is
   still only 83 GOhm at ff, 70 C (stand-alone ``.op``), not the half a
   teraohm that would put the shelf under the input's corner. The split
   bank is not in the cell.

The T-switch of ``W = 1``, ``L = 1`` stays, and fl_lo stays listed with
its best figure. Not tried yet: the series devices as dynamic-threshold
transistors (each body on its own gate, the NMOS in a deep n-well), which
adds the body's forward bias to the gate drive when on and reverse-biases
it when off.


7.11 Supply current at ss, 27 C
-------------------------------

The ``idd`` bench runs every corner's transistors at 27 C and 0.5 V. At
ss there it read 112.2 nA against the 100 nA of the row
(``signoff sim signoff/arlume.toml idd --corner ss --at gain=0
--schematic``), against 72.4 nA at tt and 72.8 nA at ff. Per-device
currents from a copy of that run's deck (``.op``, ``show m : id``): each
pair PMOS carried 30.9 nA against 16.6 nA at tt, the replica's MPR
11.7 nA against 6.7 nA.

Cause: the operating point's VA sat 31 mV below SB (0.105 V against
0.137 V). The junctions of the NMOS bypasses on VA and X leak to VSS,
and the one pseudo-resistor pair from SB to VA (note 7.8) carries that
leak only with tens of millivolts at ss, 27 C, where the slow PMOS's
current at a given voltage is lowest and the junctions leak some ten
times more than at 0 C. The pair's PMOS then have that much more gate
drive than the reference meant.

First fix: RS is eight pairs in parallel (MRS1A and MRS1B ``mult=8``;
eight units each in the drawing). At ss, 27 C VA is 8 mV below SB and the
channel draws 88.8 nA; sixteen pairs gave 86.4 nA, so eight were kept. X
still sits 11.7 mV below VA there: its leak goes through RB, whose
size G1 sets. tt and ff read 71.7 and 72.7 nA (same command, all three
corners). The drawing's DRC and LVS pass (``make lvs``, ``signoff run
signoff/core.toml --only drc``). The bypasses' move into a p-well on SB
(note 7.13) then took the leak itself off X and VA: 69.6 nA at ss, 27 C.

7.13 Off bypass of RB at ff, 70 C
---------------------------------

Revision 2 of the plan asks that RB's bypass, once open, conduct under a
tenth of RB at ff, 70 C. Measured alone in a one-off ``.op`` of the
devices (the core's MSX1N, MSX1P and MSX1Q against RB's twelve pairs, X
and VA at the ``startup`` operating point's 0.4535 V, 0.55 V supply, ST
low, STB high): the PMOS pair conducts 1.45 times RB with 1 mV across
it and 1.26 to 1.70 times with 10 mV; the NMOS passes only its
junctions' 10 fA to VSS. X sits 0.1 V under VDD at ff, so the PMOS gate
at VDD is only 0.1 V past its source. RB's effective value at ff is then
about 0.4 of its drawn one, and the pair's offset reaches the outputs
about 25 times there instead of 11.

Tried in the same deck: the PMOS wells on VDD instead of SB (0.7 to 1.5
times RB), and standard-threshold PMOS (0.011 times RB off, but with the
NMOS they pass only 0.29 pA at 1 mV on at ff, 3.4 GOhm against 14 MOhm
now, so X would not settle in the start-up). Neither is in the cell.

Fix, the third attempt: the NMOS bypasses alone (MSX1N, MSX2N and MSSN,
``W = 4``, ``L = 1``), in a p-well on SB inside their own deep n-well on
VDD; the PMOS bypasses of RB are gone, MSSP stays in parallel with RS.
With the body at SB instead of VSS the NMOS loses its body effect, which
at ff is the 0.45 V between its source and VSS, so it conducts on with
its 0.1 V of gate drive; off, its gate is 0.45 V under its source. In the
same deck, with 1 mV across it, it conducts 85 MOhm on at ff, 70 C,
6.5 MOhm at tt and 0.5 MOhm at ss, and off at ff it passes 0.012 of RB's
current. Its junctions now sit at zero bias, so the leak of note 7.11 is
gone as well: at ss, 27 C X sits at VA and the channel draws 69.6 nA
(``signoff sim signoff/arlume.toml idd --corner tt,ss,ff --at gain=0
--schematic``; 69.9 nA at tt and 72.4 nA at ff). Off at tt the NMOS
passes 2.5 times RB's current at 1 mV, but there RB itself carries only
0.14 fA at 1 mV, and every node of the loop rests on junction currents of
that size; the plan's bound is at ff, 70 C, where RB is lowest.

The drawing has a new row in a deep n-well on VDD for the three NMOS.
The junction of that p-well with its deep n-well is reverse-biased and
leaks into SB, which carries 2.5 nA, so unlike the pair's p-wells it
has no drawn diode. DRC and LVS pass (``make lvs``, ``signoff run
signoff/core.toml --only drc``).

7.14 Start-up at ff: the transient does not finish
--------------------------------------------------

At ff (70 C, 0.55 V) the ``startup`` run does not get through its 100 ms
ramp. With the PMOS bypasses of RB it stopped at 3.5 ms with "timestep
too small" (trouble with the electrode source's current); with the NMOS
bypasses of note 7.13 ngspice's step falls to about 1e-10 s just after
the ripple edge at 4.5 ms and the run advances some microseconds a
minute. Copies of the run's deck cut at 4.51 ms, with every node saved,
show the replica's p-well BR ringing from one step to the next while it
runs 0.7 V below VSS, and VA, which CBR couples to BR, following it;
every DC current into BR (the replica NMOS's junctions, its
pseudo-resistor pair, the pw2nd diode XDWR) pushes BR up, so the ringing
is the integration's, not the circuit's. Tried on the same copy, to 6 ms:

- without the three body diodes XDW1, XDW2 and XDWR: 6 ms in 14 s, no
  ringing, so the diodes take part;
- without XDWR alone: 7.5 ms in 9 minutes, no failure but as slow;
- the diodes with no series resistance (a local copy of the kit's model
  with ``rs = 0``): "timestep too small" at 0.75 ms, trouble with X1;
- ``maxord=1`` and ``method=trap``: under 0.8 ms in five minutes;
- ``trtol`` of 3: past 4.5 ms, then the same crawl at the next edge,
  5.0 ms; ``trtol`` of 1, ``reltol`` 1e-3, ``abstol`` 1e-14,
  ``chgtol`` 1e-16 and a 2 us step limit: each under 1.5 ms in five
  minutes.

The cause in the diode's model is not found here (it is in note 7.17). The diodes are drawn
devices of the core, each of its p-well's junction size, because Magic
extracts that junction as capacitance only; they stay. The start-up rows stay listed at ff,
and ``signoff/arlume.toml`` gives the bench 30 minutes: tt and ss end in
a few minutes, and the ff run ends at that limit with no value.

7.15 Output common mode after the release, over mismatch
--------------------------------------------------------

The first ``make mc`` with the start-up bench in it (100 samples at tt,
schematic) found most samples with the outputs' common mode 40 to 180 mV
above its operating point at the end of the ramp and of the latched
starts, while X, VT and CMC were back. Sample 2 of the 20 dB range: the
output common mode ends 172 mV high, with an output offset of 77 mV at
its operating point.

Cause: while the timer runs, X1 and X2 are both held at VA, so the pair's
offset sees the open-loop gain and drives the outputs apart to the rails.
The sense's bypasses (long and narrow, so that they do not leak once
off) tie CM to each output but cannot hold the two outputs together, so
at the release CM stores a mean of two clipped outputs, and the common
mode loop then holds that error for as long as the sense's
pseudo-resistors take to bleed it.

Fix: MSON and MSOP (``W = 4``, ``L = 0.5``) short OUTP to OUTN while ST is
high. At the release both outputs and CM start together, and the offset
then reaches the outputs through the feedback network as it would from
any start. The three first samples of each range (``signoff sim
signoff/arlume.toml startup --corner tt --at gain=G --samples 3
--schematic``, G 0 and 1): the output common mode ends within 9 mV of
its operating point in every record of the 20 dB range (sample 2 within
2 mV) and within 12 mV in the 32 dB range. None latches, but not every
node is within the 5 mV of the start-up row at the end: in the 32 dB
range YR ends 11.6 to 12.1 mV low, in the nominal run as well, which is
the ripple's mean on YR of note 7.7; the start-up row is judged in the
20 dB range, where YR ends 3 to 5 mV low. Nominal tt and ss keep their
start-up rows (35.8 and 27.9 ms).

7.16 Transients on the extracted core in the CI run
---------------------------------------------------

``.ci/run`` on a fresh clone of this revision took 61 minutes and ended
with SIGNOFF FAIL for ``signoff/arlume.toml`` (``signoff/core.toml``
passed). Every row that it judged was met or is listed, except
``function``: its runs at ss in the 20 dB range and at ff in the 32 dB
range had not finished after the bench's 60 minutes, and the ff run of
the 20 dB range stopped at 0.14 s with "timestep too small" (trouble with
VSS's source current). The ss run of the 32 dB range gave 0.19 dB and tt
0.003 and 0.089 dB. The row was met at every corner in an earlier CI run
(the README's table before this revision, some six core revisions back),
so CI fails on it, as it should. A second ``.ci/run`` on a fresh clone,
with nothing else running on the machine (the first shared it with a
``make mc`` at low priority), gave the same figures and the same
failures.

In the same run every ``startup`` ramp on the extracted core stopped with
"timestep too small" at X2: at 15.5 ms at tt, 91.5 ms at ss and 36 us at
ff; at tt the latched start that followed did not finish in the bench's
30 minutes. On the schematic netlists tt and ss finish in a few minutes
(note 7.14).

On the schematic netlists ``function`` at ff in the 20 dB range takes
6 minutes, for this revision and for that of commit 66aacc7, before the
changes of notes 7.9 to 7.15, alike (``signoff sim signoff/arlume.toml
function --corner ff --at gain=0 --schematic``: 6.0 and 6.6 minutes,
0.082 and 0.064 dB), so the slow runs come with the extracted core. The cause is not found yet;
the same kind of step collapse as in note 7.14 is the first suspect. (Found in note 7.17.)

7.17 The kit's n+ to p-well diode in a transient, and the body clamps
---------------------------------------------------------------------

The cause of notes 7.14 and 7.16 is the kit's model of the drawn body
diodes, ``sky130_fd_pr__diode_pw2nd_05v5``, in ngspice. A copy of one
diode alone (area 110, perimeter 44, driven through 1 pF by a 1.2 V step
of 1 us, gmin 1e-16, reltol 1e-4, gear, ff at 70 C and tt at 27 C alike)
stops with "timestep too small" at the diode's node on the rising edge.
Taken apart on local copies of the model:

- Series resistance. The model gives ``rs = 981e-12``, and with the kit's
  ``area = 1e12`` scaling ngspice divides it by 110, so the series
  resistor is about 1e-11 Ohm and its conductance 1e11 S. The round-off of
  the internal node (some 1e-17 V) becomes microamperes in the diode's
  current: a DC sweep of the kit's diode prints reverse currents of
  3.8, 7.6 and 15 uA at -0.2 to -0.75 V, in powers of two, where the same
  model with ``rs = 0`` gives 17 pA at ff. In an .op the body nodes then
  rest wherever that noise leaves them: the CI run's body_fwd of
  0.00068 mV at ff came from it. With ``rs = 0`` the same extracted core
  gives 4.1 mV at ff, 2.8 at tt and 2.7 at ss.
- Sidewall capacitance. With ``rs = 0`` the single diode still fails, at
  1.19 ms; with ``cjsw = 0``, with ``php`` of 0.7 or with ``fcs`` of 0.9
  it runs. The kit's sidewall charge (php 0.2, mjsw 0.0009) turns to its
  linear extension at fcs times php, 0.1 V of forward bias, which the
  start-up ramp crosses.

The channel with the extracted core at ff in the 32 dB range, 2 ms of
the ``function`` run (four ripple edges), took 14 s and 3438 time points
(1998 rejected); with the three diodes left out, or with a local copy
with ``rs = 0`` and ``cjsw = 0``, 0.3 s and 158 points. The kit's native
diode (``_05v5_nvt``, php 1) passes the single-diode case but, with the
same series-resistance scaling, took 5.9 s; it also did not come back
from Magic's GDS extraction joined to VSS (LVS failed), and was not
taken further. The ``_lvt`` and ``_11v0`` diodes fail the single-diode
case.

Fix: the three diodes are replaced by body clamps MBC1, MBC2 and MBCR,
each an LVT NMOS of W 4, L 0.5 at the end of its p-well's row, gate and
drain on the body, source on VSS. Its BSIM junctions and channel are
numerically sound, and it holds the body against the drain junctions'
leak (without any clamp the body sits 13.6 mV over VSS at ff; W 0.42,
L 8 clamps leave 12.6 mV, W 2, L 0.5 4.9 mV). ``signoff sim
signoff/core.toml core_body --corner tt,ss,ff`` on the extracted core:
fwd_mv 0.69, 0.37 and 3.08 (row body_fwd, at most 5 mV). DRC and LVS
pass (``signoff run signoff/core.toml --only drc,lvs``). Without the
diodes' junction capacitance on the bodies fH rises: ``signoff sim
signoff/arlume.toml channel --corner tt,ss,ff --at gain=1`` on the
extracted core gives 31.89, 31.85 and 31.75 dB, fH 361, 227 and 478 Hz
(275, 171 and 382 Hz with the diodes), fL unchanged.

``function`` at ff on the extracted core now takes under a minute a
range (0.078 dB in the 20 dB range, 0.28 dB in the 32 dB range), where
it did not finish in 60 minutes, and the ff ``startup`` run finishes: see
note 7.18 for its figures.

A second cause slowed the CI run: ngspice starts two OpenMP threads a
run by default (``nlwp`` 2, 199 % CPU each), and ``signoff run`` already
runs one simulation a core. Every bench now sets ``num_threads=1``.

The clamps also moved a stability figure. ``stab`` ran on the schematic
core (its replica loop was broken by the schematic's device names), which
held the diodes but not the p-well's own capacitance (Magic extracts
0.52 pF on B1, 0.21 pF of it to VSS). Copies of its ss deck (20 dB range)
give pm_cmfb 76.2 deg with the kit's diodes (the CI figure was 76.4),
36.2 deg with the same diodes at ``rs = 0`` and 13.0 deg with the clamps:
the diodes' round-off held the bodies at AC ground, and with floating
bodies X's common mode reaches stage 1 through them as well. Tried on the
clamped schematic at ss: CF1 and CF2 of 2 and 4 units a side in place of
1 gave 29.4 and 27.4 deg, the CMFB tail and its mirrors at two and four
times gave 7.1 and 0.3 deg. The bench now breaks the replica loop in the
core that the channel lists (the replica's NMOS are the devices with
their gate on VB and their body on BR, in either netlist), so in CI
every loop runs on the drawn core: ``signoff sim signoff/arlume.toml stab
--corner tt,ss,ff --at gain=0`` on the extracted core gives pm_diff 73.6,
69.3 and 62.7 deg, pm_cmfb 74.1, 50.2 and 68.3 deg, pm_outer 91.5, 91.3
and 90.7 deg, pm_replica 75.6, 125.2 and 111.4 deg, all met. On the
schematic netlists pm_cmfb at ss stays missed (13 deg), because the
schematic has no p-well capacitance.

Other benches on the extracted core with the clamps (``signoff sim
signoff/arlume.toml BENCH --corner tt,ss,ff``): noise 9.34, 7.31 and
24.06 uVrms in the 32 dB range (15.0 at ff before: the clamp at ff
carries the drain junctions' 4.7 pA, and its shot noise reaches the
body, where the diode's round-off carried no modelled current); idd
69.2, 69.2 and 72.2 nA; gmin moves fL by 0.009, 0.30 and 0.0001 %;
thd 0.045 % at tt; psrr_hi's 20 samples at tt 45.3 to 53.7 dB. The same
20 samples at ss, a run that no row asks for, are out of regulation in
19 of 20 (sample 1: outputs at 0.448 and 0.076 V, their common mode
54 mV over VMID); at ff one of 20. They were not run with the diodes, so
whether this is new is not known.

7.18 Start-up on the extracted core
-----------------------------------

With the clamps of note 7.17 the ``startup`` runs on the extracted core
finish at every corner (``signoff sim signoff/arlume.toml startup
--corner C --at gain=0``, each a few minutes), but no corner meets the
start-up rows yet:

- ff: every node is back within 5 mV at the end of the ramp and of both
  latched starts except YR, 20.9 mV low (ramp) and 20.8 mV low (X low
  start); x_settle 86.5 ms. The same shift comes without any start-up: a
  copy of the ``function`` run's deck at ff that starts from the
  operating point with the ripple on the rail gives YR's mean at 50 to
  60 ms 20.6 mV under its .op value. It is the ripple's mean on YR of
  note 7.7, larger at ff, and the start-up bench judges each node against
  its .op without the ripple.
- ss: the ramp ends with VT 12.1 mV low and both bodies 38 mV high at
  100 ms, falling slowly: the clamp at 0 C conducts about 5e-12 S against
  some 3 pF on each body, so the charge that X's rise puts on the bodies
  through CB leaves with a time constant near half a second; x_settle
  34.6 ms; the X low start ends with the output common mode 6.2 mV low.
- tt: the operating point of the X low start (the nodes held at the
  latched values) fails gmin and source stepping, so the bench gives no
  value; the ramp and the X high start finish, and both end in a second
  state: YR some 235 mV low (near VSS), VB 45 to 51 mV high, VT 97 to
  120 mV low, CMC 83 to 107 mV high. Without the bench's
  ``gminsteps=100`` (ngspice's dynamic gmin stepping) or with 300 gmin
  and source steps and ``itl1=20000`` (now the bench's), the X low start's operating point
  is found at tt, ss and ff on copies of the decks, and it ends in the
  same state as the ramp (VMID 24.4 mV high, YR near VSS).

The second state at tt: while the timer runs the error amplifier is off
and YR drifts to 476 mV; at the release YR falls to about 5 mV and stays
there while VB climbs from 243 to 305 mV over 75 ms. Over 50 to 59 ms
MEA4 delivers a mean 53.7 pA into VB in pulses at the ripple edges
(between edges 2 to 8 pA) against MEA1's steady 47.6 pA, so the ripple,
rectified in the error amplifier's mirror, holds VB up and the replica's
NMOS on. A copy with 0.2 or 1 pF from PG to VDD still ends with VB 56 mV
high. A copy with 100 pF from B1 and from B2 to VSS (the pair's bodies
held at AC ground, as the kit diodes' round-off held them) recovers:
latch 36.7 ms, x_settle 25.6 ms, and only B1 is still 5.9 mV high at
100 ms; the same on BR alone does not. So the pair's body drive, which
also carries X's common mode into stage 1 (the common-mode path's peak
is +3.1 dB at tt, row R8 of the design review), is what the earlier
start-up results lacked.

Tried, each on copies of the extracted decks or drawn and extracted:

1. A capacitor from each pair body to VSS on copies of the tt deck: 1 pF
   keeps the second state; 2.5 pF recovers (x_settle 25.5 ms, latch
   57.9 ms, YR 7.2 mV low at the end); 5 pF (and 2 pF on BR) recovers at
   tt (x_settle 25.5 ms, latch 38.7 ms, VA 7.3 mV low at the end), at ss
   gives x_settle 40.6 ms and latch 52.8 ms, at ff YR 15.4 mV low.
2. The same drawn as MIM units (CW1 and CW2 of 10 units from B1 and B2
   to VSS, CWR of 4 from BR; DRC and LVS clean, core 137,170 um2):
   fH 307, 190 and 425 Hz, gain unchanged, but ``stab`` at tt gives
   pm_cmfb 35.2 deg and pm_replica 38.1 deg, under the 45 deg rows
   (74.1 and 75.6 without), and the ss X high start ends with the output
   common mode 47 mV high. Not taken.
3. YR held at VN while the timer runs (an NMOS and a PMOS switch, W 2,
   L 0.5, on ST and STB, as VB's bypass), on copies of the decks: tt
   still ends with VB 57.1 mV high, ff's X common mode ends 10.9 mV off.
   Not taken.

The start-up rows stay listed with the figures above.

7.19 Mismatch with the body clamps
----------------------------------

``make mc`` (``python3 tools/mc.py --samples 100 --schematic``: 100
fixed-seed samples at tt on the schematic netlists, both ranges, each
with the channel, idd and start-up benches), after note 7.17:

- 32 dB range: 98 samples in regulation, gain 31.80 to 31.90 dB, fH 353
  to 419 Hz, fL 0.0017 to 0.0036 Hz, supply 63.4 to 77.0 nA. Samples 18
  and 20 are out of regulation (sample 18: outputs at 0.484 and 0.097 V).
  None counts as latched (X's common mode within 15 mV and the outputs'
  within 50 mV at the end of every start), but in 98 of 100 not every
  node is within 5 mV by 50 ms: YR ends about 28 mV low in most (worst
  -33.8 mV), the ripple's mean on YR of note 7.18, larger than the
  11.6 to 12.1 mV of note 7.15 now that the bodies are not held.
- 20 dB range: 98 in regulation (18 and 20 out), gain 19.94 to 19.97 dB,
  fH 1757 to 3646 Hz, fL 0.00043 to 0.00091 Hz, supply 72.3 to 92.3 nA.
  All 100 samples count as latched: every ramp ends as in the tt state of
  note 7.18 (sample 1: VB 58.3 mV high, x_settle 99.8 ms).

Sample 77 of note 7.6 is back in regulation and sample 37 has 31.87 dB;
the misses are listed (``mc-latch``, ``mc-regulation``).


Tried on copies of the ss, tt and ff decks: an NMOS on each body (W 0.42,
L 1, gate on ST, source on VSS) that holds the body at VSS while the
timer runs. At ss the bodies then sit at -0.4 mV until the release and
end 5.0 mV high at 100 ms, YR 5.2 mV low, VT 4.5 mV low, x_settle
32.2 ms; the X low start ends with the output common mode 8.6 mV low.
At ff nothing changes (YR 20.8 mV low). The switch is not taken into the
core, since it closes no row alone. The rows stay listed.

7.20 The ripple tips the channel at tt; the bodies held by capacitors
---------------------------------------------------------------------

``.ci/run`` on a fresh clone of commit 9e5deb4 (the clamps of note 7.17)
took 4 minutes 15 seconds, against 61 before, and failed on one row:
``function`` at tt in the 20 dB range, 2.885 dB of gain error (22.885 dB
measured). A copy of that run with more nodes saved shows why: starting
from the operating point, the ripple on the rail takes the channel within
10 ms into the second state of note 7.18 (YR from 240 to 17 mV, VB from
247 to 297 mV, VT from 246 to 161 mV, the outputs' common mode 76 mV
over VMID), where the 20 dB range's bank no longer sets the gain. With
the kit's diodes holding the bodies at AC ground this did not happen;
with floating bodies X reaches each NMOS body at about 0.8 (CB1 of five
units against the p-well's 0.5 pF), so X's common mode drives stage 1
through the bodies as well.

Tried, each drawn and extracted, with ``function`` at gain 0 and ``stab``
at tt, ss and ff and ``startup`` at tt (``signoff sim``):

1. CW1 and CW2, MIM from each pair body to VSS, 5 units: function 0.008,
   0.081 and 0.084 dB, but at tt pm_cmfb 4.8 deg, pm_outer 13.4 deg and
   pm_replica 1.8 deg.
2. 10 units: function 0.009, 0.076 and 0.081 dB, latch 39.4 ms at tt;
   pm_cmfb 39.6 and pm_replica 53.3 deg at tt.
3. 20 units: function 0.007, 0.062 and 0.081 dB; every margin met (at tt
   pm_cmfb 54.3, pm_replica 84.7 deg); at tt x_settle 25.5 ms and latch
   38.0 ms. The full ``signoff run signoff/arlume.toml`` then had one
   psrr sample (18) out of regulation, outputs at 0.132 and 0.333 V:
   the extra capacitors change Magic's device order, so the 20 samples
   are other draws, and the channel's offset leaves regulation in about
   2 of 100 (``make mc`` of note 7.19: samples 18 and 20).

For the offset, on the schematic netlists (``signoff sim
signoff/arlume.toml channel --corner tt --at gain=1 --samples 100
--schematic``): as drawn, 2 of 100 out of regulation; RB of 24 pairs in
place of 12, 1 of 100 (sample 18, outputs railed with X1 and X2 4 mV
apart, so the pair's offset has outrun the pseudo-resistors' range, not
RB's ratio); the pair's and the replica's devices at four times the area
(W and L doubled), none, but fH 215 Hz at tt; at twice the area (NMOS
W 2.8, L 5.6; PMOS W 2, L 8.5, the same W/L), none, fH 243, 155 and
329 Hz at tt, ss and ff. Twice the area is taken, with CW of 20 units.

4. That design: ``stab`` at tt gave pm_cmfb 28.8 deg and pm_replica
   28.7 deg.
5. With the CMFB cell's Miller capacitors CF1 and CF2 of 4 units in place
   of 2: pm_diff 80.0, 108.8 and 67.2 deg, pm_cmfb 68.4, 69.1 and
   81.4 deg, pm_outer 93.2, 86.6 and 90.8 deg, pm_replica 87.1, 118.7 and
   109.0 deg at tt, ss and ff. Taken.

``signoff run signoff/arlume.toml`` on the extracted core of this design
ends SIGNOFF OPEN: function at most 0.31 dB (ff, 32 dB range), gain_hi
31.76 to 31.90 dB, fh_hi 151.3 Hz at ss (1.3 Hz above its 150 Hz floor; 319.5 Hz
at most), fl_hi 0.51 Hz at ff, noise 9.3 to 19.0 uVrms, psrr_hi 47.4 dB
worst of its 20 samples, idd 60.2 to 61.5 nA, thd 0.050 %, x_at_va
1.80 mV; fl_lo at ss 1394 Hz stays listed. ``signoff run
signoff/core.toml``: SIGNOFF PASS, body_fwd 3.95 mV at ff (the larger
pair's drain junctions leak more). The core is 140,630 um2.

Start-up with this design, no corner met: at tt the channel no longer
enters the second state (x_settle 25.4 ms), but YR ends 20.2 mV low
after the ramp and 15.5 mV low after the X low start (the ripple's mean),
and the bodies, now with 10 pF each on the clamp, are 18.5 mV high at
100 ms; at ss VB ends 13.8 mV low and X's common mode 16.5 mV high at
100 ms; at ff YR ends 16.2 mV low, x_settle 80.5 ms. An NMOS on each
body, on while the timer runs, tried on copies of these decks, leaves YR
17.2 mV low at tt and VB 11.8 mV low at ss: not taken. The start-up rows
stay listed.

7.21 Mismatch of the final design
---------------------------------

``make mc`` (``python3 tools/mc.py --samples 100 --schematic``, 100
fixed-seed samples at tt on the schematic netlists, both ranges) with
the body clamps, CW1 and CW2 and the pair at twice the area (note 7.20):

- 32 dB range: all 100 samples in regulation; gain 31.69 to 31.91 dB,
  fH 225 to 273 Hz, fL 0.0021 to 0.0036 Hz, VT 0.231 to 0.238 V, YR 0.229
  to 0.251 V, supply 55.6 to 68.9 nA. None latches (X's common mode
  within 15 mV and the outputs' within 50 mV at the end of every start),
  but in all 100 some node is not within 5 mV by 50 ms: the worst ends
  are the bodies 20.5 and 21.1 mV high, the output common mode 35.4 mV
  high and YR 23.8 mV low.
- 20 dB range: all 100 in regulation; gain 19.91 to 19.97 dB, fH 989 to
  1498 Hz, fL 0.00053 to 0.00091 Hz, supply 55.7 to 69.5 nA. Samples 28,
  71 and 83 count as latched because the operating point of their X high
  start fails (no record); their ramps end in the operating state
  (sample 28: X's common mode 2.7 mV and the outputs' 1.6 mV off at
  100 ms). The other 97 are back from every start, but not every node is
  within 5 mV by 50 ms (the bodies up to 21.1 mV high, YR up to 31.9 mV
  low).

The second state of note 7.18 is gone from every sample. Listed:
``mc-latch`` with the three samples and the slow nodes. No sample is out
of regulation, so ``mc-regulation`` is closed.

7.22 The gain bank's switch and the 20 dB range at ss
-----------------------------------------------------

The series transmission gate of the bank (``W = 1``, ``L = 1``) sits at
the output common mode, so at ss each of its devices has about 0.2 V of
gate drive and the gate measured 1.78 GOhm, against CBANK's 1.5 pF: the
bank dropped out above about 50 Hz and fl_lo read 1394 Hz around the
resulting peak. One-off decks of the switch alone (kit models of
``libs.tech/combined``, 1 mV across, both ends at the corner's VMID)
gave:

.. list-table::
   :header-rows: 1

   * - Device (W x L)
     - ss 0 C 0.45 V, on
     - ff 70 C 0.55 V, on
     - ff 70 C 0.55 V, off
     - ff 70 C 0.45 V, off
   * - TG 1 x 1 (old series gate and the shunt)
     - 1.78 GOhm
     - 489 kOhm
     - 25 GOhm
     - 3.5 GOhm
   * - TG 40 x 0.35
     - 13.9 MOhm
     - 2.1 kOhm
     - 43 MOhm
     - 6.9 MOhm
   * - TG 40 x 1
     - 28.5 MOhm
     - 25.5 kOhm
     - 3.5 GOhm
     - 490 MOhm
   * - NMOS 40 x 0.35, body on VSS
     - 39 MOhm
     - 1.4 MOhm
     - 1.8 TOhm
     - 0.56 TOhm
   * - PMOS 40 x 0.35, body on VDD
     - 21 MOhm
     - 2.2 kOhm
     - 43 MOhm
     - 6.9 MOhm
   * - NMOS 20 x 1, body on its gate
     - 2.05 MOhm
     - 177 kOhm
     - 8.3 TOhm
     - 2.7 TOhm

The PMOS half is what leaks when off at ff. The series switch is now one
LVT NMOS of ``W = 20``, ``L = 1`` a side in its own deep n-well, its
p-well on its gate (GB): on, the body's forward bias lowers its
threshold, 2.05 MOhm at ss, so CBANK's corner is at 52 kHz, 13 times the
20 dB range's fH at ss; off, the body is at VSS and the switch is
8.3 TOhm at ff, 70 C, against the shunt's 0.49 MOhm (a ratio of 6e-8,
the bound is 1/64). The GAIN inverter's PMOS is LVT (``W = 1``,
``L = 1``), because the standard-threshold one let GB sag to 0.334 V at
ss under the body current and the switch lost its drive again (fl
1818 Hz). Forward-biased at ff, 0.55 V, each body junction carries about
1.5 nA (39 nS) into the output and the plate, which costs 0.3 dB of the
20 dB range's gain at ff (19.61 dB; no row holds that gain but the
function row's 1 dB).

With the bank connected at ss the 20 dB range had a peak of its own: an
ideal 1 kOhm resistor in place of the switch still read fl 2438 Hz, and
``stab`` at ss gave pm_diff 33 deg and pm_cmfb 20 deg. The margins of
note 7.20 at ss (108.8 and 69.1 deg) held only because the bank was out
near the crossover. Cause: the nulling PMOS of stage 2 was 130 MOhm at
ss, so with Y's 1.4 pF it placed a zero near 0.42 kHz and a pole near
0.85 kHz; above the zero the loop gain levelled at about 8 dB and crossed
at 2.8 kHz with 140 deg of lag. Ideal resistors in its place gave
pm_diff 75 to 108 deg at ss for 2 to 55 MOhm and 46 deg at 90 MOhm, while
the CMFB loop at tt needs about 15 MOhm or more (26 deg at 8 MOhm, 69 deg
at 19 MOhm). The PMOS spreads 6.9 to 1 from ss to tt, so no width met
both.

Two attempts on the extracted core (``signoff sim signoff/arlume.toml
stab --corner tt,ss,ff --at gain=0`` and ``channel`` in both ranges):

1. The nulling device as an LVT NMOS (``W = 20``, ``L = 1``) between each
   output and CC with its gate on VDD, whose drive is VDD less the output
   common mode and spreads about 3 to 1; the CMFB tail at three MND units
   and its Miller capacitors at 8 units; the outer amplifier at half its
   current. pm_diff 82.0, 108.8 and 75.4 deg, pm_cmfb 66.7, 54.9 and
   88.2 deg; fh_hi 172.7 Hz and fl_lo 2.4e-5 Hz at ss.
2. Taken: the same with the nulling NMOS at ``W = 21`` and the CMFB's
   Miller capacitors at 9 units. pm_diff 78.2, 96.9 and 74.6 deg,
   pm_cmfb 65.9, 57.0 and 88.2 deg, pm_outer_cm 91.1, 116.6 and 88.5 deg,
   pm_replica 88.3, 91.3 and 107.2 deg at tt, ss and ff;
   cm_loop_peak_db -1.62, -1.91 and -12.73 dB. ``channel``: 20 dB range
   19.954, 19.952 and 19.564 dB, fl 8.5e-4, 2.4e-5 and 0.150 Hz, fH 1125,
   675 and 1361 Hz; 32 dB range 31.903, 31.841 and 31.770 dB, fl 3.3e-3,
   9.3e-5 and 0.492 Hz, fH 242.1, 173.8 and 320.2 Hz. At the ff 0.45 V
   crossing (``signoff sim crossings/crossings.toml channel --corner
   ff_hot_low --at gain=1``) 31.345 dB, fH 248.3 Hz. The gain peaks at
   most 0.02 dB above its 10 Hz value in every run. noise 9.32, 9.24 and
   18.99 uVrms; idd 62.2 to 64.4 nA; ``function`` 0.118 and 0.016 dB at
   tt, 0.128 and 0.021 dB at ss.

The nulling NMOS's resistance follows VDD less the output, so it moves
with the output swing and the rail's ripple (about 1.9 times for 20 mV at
ss, estimated); the function rows with ripple are met. Removing the
outer amplifier's change costs about 9 deg of pm_cmfb at ss (48 against
57 deg), so it stays.

7.23 YR under the rail's ripple
-------------------------------

YR, the replica's output, integrates the difference of the replica's
PMOS and NMOS current steps at each 20 mV ripple edge on CYR (four units)
and swings about 0.1 V peak to peak; the error amplifier's one input
device answers the mean of exp(YR), so YR's mean sits under VN. A one-off
deck of the channel (schematic netlists), 40 ms from the operating point
with the ripple on, gives the mean of YR over its last 10 ms against its
.op value without ripple, and its swing over the last 2 ms:

.. list-table::
   :header-rows: 1

   * - CYR
     - tt
     - ss
     - ff
   * - 4 units (before)
     - -14.9 mV, 105 mV p-p
     - +0.6 mV, 123 mV p-p
     - not run (the CI start-up record ends 16.2 mV low)
   * - 12 units
     - -1.1 mV, 38 mV p-p
     - -0.8 mV, 64 mV p-p
     - -3.0 mV, 72 mV p-p
   * - 20 units
     - -0.2 mV, 32 mV p-p
     - -1.8 mV, 50 mV p-p
     - -1.6 mV, 55 mV p-p
   * - 36 units
     - -0.3 mV, 27 mV p-p
     - not run
     - not run

CYR is now 20 units. The replica loop keeps its margin (``stab --corner
tt,ss,ff --at gain=0 --schematic``: pm_replica 78.4, 107.9 and 101.4 deg,
against 87.1 deg at tt with four units, extracted); the ninefold slower
loop that the design review expected from a larger CYR does not show in
these runs. A tailed error amplifier was not tried: its tail would sit
about 0.05 V above VSS at ss.

7.24 A start-up that follows the rail's level, in two phases
------------------------------------------------------------

The timer of note 7.7 (CST from VDD to STR, emptied by MST) fired only
when the ramp outran MST, so on a 30 ms ramp ST never rose and the
channel did not start, and a dip of the rail drove STR below VSS instead
of re-arming it. The ``supply`` bench (cases of a 0.1 ms ramp, a 30 ms
ramp and a 2 ms dip of the full rail to 0.2 V, each judged from the
moment the rail is back) on that design, extracted core, 20 dB range
(``signoff sim signoff/arlume.toml supply --corner tt,ss,ff --at gain=0
--at case=1,2,3``, before the changes below):

- 0.1 ms ramp: no value at any corner (tt: YR 20.5 mV low, VT 7.2 mV
  low, the bodies 24 mV high at the end; ff: YR 16.2 mV low).
- 30 ms ramp: the channel does not start (tt: VB 97 mV high, YR 237 mV
  low, VT 235 mV low, the output common mode 118 mV high; ss: X's common
  mode 156 mV high; ff: X's common mode 95 mV low).
- dip: tt YR 15.3 mV low, VA 6.2 mV low; ff YR 16.0 mV low; ss no
  operating point for the record, which started at the full rail.

At ss the 1 ms ramp showed the cause of the drift of design review T4.
A copy of the ``startup`` deck that saves every node (extracted core)
gives, while the timer ran, stage 1's output common mode at 0.36 to
0.42 V against its 0.29 V operating point (VT 11 mV low, the outer loop
still slewing; VB held at VN, 12 mV over its operating point), so the
outputs sat at VSS with CMC at its rail. At the release (22 ms) the
outputs' common mode rose by 0.33 V in a few milliseconds and carried X
and VMID with it through CF, CBANK and CIN. The charge that the
capacitors on X1 carried, from the same record (units of 0.5 pF, pA out
of X1, positive when X1 rises against the far plate):

.. list-table::
   :header-rows: 1

   * - Interval
     - X1 moves
     - CIN
     - CF
     - CBANK
     - CS
     - CB
   * - 20 to 22 ms
     - +22.0 mV
     - -6.8
     - -18.3
     - -50.6
     - +8.5
     - +23.3
   * - 22 to 26 ms
     - +48.4 mV
     - +46.9
     - -23.6
     - -72.2
     - +7.0
     - +28.1
   * - 26 to 35 ms
     - -112.4 mV
     - -3.9
     - +13.0
     - +38.8
     - -6.6
     - -27.4
   * - 35 to 50 ms
     - +71.6 mV
     - +1.5
     - -6.2
     - -13.2
     - +2.6
     - +10.1
   * - 50 to 80 ms
     - -18.1 mV
     - +4.2
     - +0.2
     - -2.2
     - -0.3
     - -1.3
   * - 80 to 100 ms
     - -1.3 mV
     - +0.1
     - 0.0
     - 0.0
     - 0.0
     - -0.1

No conductive branch drives X: after the release its charge moves
through the capacitors as the outputs, VMID and the bodies settle, and
X keeps what is left once they have. The repair is therefore in the
order of the start-up, so that nothing on the far plates of X's
capacitors moves after X is released.

The timer is now two timers on the rail's level:

- A rail detector: U is high while the supply is under about VN + 0.1 V
  (MU1 and MU2, two NMOS of ``W = 0.42``, ``L = 16`` with their gates on
  VDD, against MUC, a copy of IREF's mirror).
- The first timer: CSA (four units, to VSS) charges from MCA1 and MCA2,
  a copy of IREF's mirror, once the rail and VN are up, and MRA empties
  it while U is high. Its comparator (MIPA, MINA, threshold about
  VN + 25 mV) and two inverters give SA and SAB.
- While SA holds, MSBN and MSBP tie VB to YR, so the replica's NMOS is a
  diode at the replica PMOS's current and VB starts near its operating
  point without any current into VN, and MEA2E keeps the error amplifier
  off. A hold of YR to VN was tried first; it drew up to 0.2 V off VN at
  ss.
- The second timer: while SA holds, MSP1 and MSP2 charge CST (twelve
  units, to VSS) to the rail; after SA, MST (``W = 0.42``, ``L = 4``)
  empties it towards the comparator MIP, MIN, which gives STB, and
  MBP, MBN give ST. MINS holds STB low while SA holds, so ST is asserted
  from the first moment of a ramp. The first timer's charge is a PMOS
  copy, longest at ss, and the second's an NMOS copy discharging from
  the rail, longest at ff, so their sum spreads less over the corners.
- While ST holds, X and VA stay on SB (as before), VT follows VB (MSTN,
  MSTP), the bodies B1, B2 and BR sit at VSS (MSW1, MSW2, MSWR), the
  outputs are shorted and the output common mode's sense is bypassed.
  Between SA and ST the replica, CMFB and outer loops settle with X held.
- The vmid start-up branch is on while SA holds (from attempt 5 below),
  so that VMID has settled before X is released.

Together with CYR of 20 units (note 7.23) and the error amplifier at four
times its current (``MEA1`` to ``MEA4``, 0.2 nA, so that the replica loop
recovers in the time of the second timer; ``stab`` at tt, ss and ff in
the 20 dB range, extracted: pm_replica 77.5, 77.4 and 94.4 deg), the
attempts were, each with its figures (startup, x_settle and latch in ms;
``signoff sim signoff/arlume.toml startup --corner tt,ss,ff --at gain=0``):

1. The two timers with the PMOS copies of ``L = 20``, the precharge of
   the second timer by one PMOS (``W = 1``, ``L = 1``), VB held at VN
   and VT tied to VB by switches of ``W = 2``, ``L = 0.5`` (schematic
   core). tt had no operating point; at ff the off precharge PMOS leaked
   more than MST, ST stayed asserted and the 32 dB range read -32 dB; at
   ss YR stayed at VSS for 100 ms (50.5 mV low at the end).
2. The precharge as two stacked PMOS (``W = 0.42``, ``L = 4``), MST of
   ``L = 4``, the VT switches of ``W = 0.42``, ``L = 4``, the body
   switches, YR held at VN while SA holds, and STB taken from the
   comparator, whose slow rise opens the bypasses gently (schematic
   core): tt 26.8, 22.2 and 28.9 ms, all met; ss YR 11.3 mV low and the
   output common mode 14.7 mV low at 100 ms, x_settle 59.0 ms, with VN
   pulled 204 mV low at 2 ms by the hold of YR.
3. VB tied to YR in place of the hold of YR, MINS, and the error
   amplifier at four times (extracted core): tt 23.9, 21.4 and 24.6 ms;
   ss x_settle 36.6 ms, VB 5.1 mV low at 100 ms, the output common mode
   5.3 and 5.5 mV low at the end of the latched starts; ff startup and
   x_settle 74.9 ms, X's common mode 5.5 mV high at the end of the
   latched starts. At ff the vmid start-up branch holds VMID 5.0 mV under
   its operating point, and X takes that step at the release.
4. CST of twelve units in place of eight, so that the loops have longer
   between SA and ST, and MSWR, because at ss BR kept the charge of the
   start-up for hundreds of milliseconds and VB followed it (extracted
   core): tt 29.4, 27.0 and 30.1 ms; ss 52.5, 52.5 ms and the output
   common mode 5.2 and 5.3 mV low at the end of the latched starts; ff
   78.8 and 78.8 ms, X's common mode 5.5 mV high. The vmid branch's
   enables at ``W = 32`` (both) moved VMID's operating point up 2 mV at
   ff and left the step at 6.0 mV; they stay at ``W = 16``.

5. The vmid start-up branch on SA in place of ST, SA a port of the core,
   so that VMID takes its step while X is still held (extracted core):
   tt 28.8, 3.1 and 30.6 ms; ss 33.0 and 28.2 ms, the output common mode
   5.6 and 5.5 mV low at the end of the latched starts; ff 37.0, 7.2 and
   37.0 ms. startup and x_settle are met at every corner.
6. The precharge of CST by two stacked PMOS of ``L = 1`` in place of
   ``L = 4`` (extracted core), aimed at the 30 ms ramp at ss below: ss
   startup 50.6 and x_settle 49.1 ms, the 30 ms ramp 50.6 ms; at ff the
   off precharge leaks more than MST and ST never falls, so no start-up
   figure and every ``supply`` case ends with CMC 11.5 mV off. One-off
   deck at the corners' conditions, one PMOS stack with its gates on VDD
   against MST at VN: the stack of ``L = 4`` leaks 49 pA at ff against
   MST's 105 pA and sources 220 pA at ss when on; ``L = 2`` leaks 124 pA
   and ``L = 1`` 307 pA at ff. Reverted to ``L = 4``.

The ``supply`` cases with attempt 4 (settle_ms, the same command with
``supply`` and ``--at case=1,2,3``): tt 28.0, 18.5 and 24.7 ms, all met;
ss 50.3 ms, no value (the 30 ms ramp: the release comes while stage 2 is
still at a rail, VB 13.1 mV low, X 19.5 mV high, the output common mode
32.9 mV high at the end) and 44.8 ms; ff no value in each (X's common
mode 5.3, -8.7 and 5.3 mV off). The rows stay listed with these figures.
The rail detector trips at about 0.2 V at ff and about 0.36 V at ss, so
on a 30 ms ramp the timers start well before the rail is up, and at ff
the release comes about 7 ms after the ramp's end.

With attempt 5 the ``supply`` cases are tt 28.5, 18.9 and 24.5 ms, ss
32.9 ms, no value and 23.5 ms, ff 38.1 ms, no value and 38.0 ms, so the
0.1 ms ramp and the dip are met at every corner. The 30 ms ramp still has
no value at ss (VB 12.9 mV low, VA 14.2 mV, X 19.2 mV and the output
common mode 32.9 mV high at the end) and at ff (X's common mode 12.5 mV
low, VT 11.4 mV high). A copy of the deck that saves every node (ss,
extracted core) shows why at ss. The PMOS mirror on TR needs about
0.40 V across it at 5 nA, so TR sits near VSS until the rail passes
0.42 V, 28 ms into the ramp, and both the first timer's charge and the
precharge of CST are starved until then. SA falls at 38 ms with STR at
290 mV, below the comparator's threshold near VN, so ST falls 2 ms later
(on the 1 ms ramp STR reaches 355 mV and ST holds 7 ms after SA). VT,
which follows VB through MSTN and MSTP, is then 16 mV under VB, stage 1's
outputs are high and stage 2's outputs at VSS with CMC at its rail, and
the release moves the outputs' common mode by 0.24 V, which reaches X as
in the table above. A stronger precharge (attempt 6) fixes the ramp at
ss only by leaking at ff. The row stays listed.

The latched starts at ss end with the output common mode 5.5 mV low.
After the release CMC sits at 39 mV, where MCO3 of the CMFB amplifier is
in triode, so the CMFB loop's DC gain is low there and the output common
mode keeps part of the state that each start leaves (the 1 ms ramp ends
2.7 mV high, the latched starts 5.5 mV low). That row stays listed too.

The latched starts now also hold SA, ST and STR at the rail in their
operating point (``.ic``), because the X high start's operating point at
ss was not found without them.

The core grows to 260.7 um by 681.1 um (177,000 um2), DRC and LVS clean
(``signoff run signoff/core.toml --only drc,lvs``), body_fwd 0.71, 0.22
and 3.75 mV at tt, ss and ff (``signoff sim signoff/core.toml core_body
--corner tt,ss,ff``, attempt 3).

8. Model, faults and datasheet
==============================

8.1 The noise band stopped at 141 Hz
------------------------------------

The ``noise`` bench swept ``dec 20 1 150``, and ngspice ends a decade
sweep at its last point under the stop frequency, so the input-referred
noise was integrated from 1 to 141 Hz only. The band is now swept in 1 Hz
steps (``lin 150 1 150``). noise_hi moves from 9.31, 9.24 and 18.83 uVrms
to 9.51, 9.40 and 18.81 uVrms at tt, ss and ff (``signoff sim
signoff/arlume.toml noise --corner tt,ss,ff --at gain=1``, extracted
core).

8.2 Fitting the model at ss
---------------------------

The 32 dB range at ss has a shelf above fH and a small peak near 3 kHz,
so two real poles do not follow its whole roll-off. The first fit, over
the band down to 20 dB under the peak with phase and log magnitude
weighted alike, missed its residual bound at ss, and with the bound
relaxed it put the model's fH 105 % off. The fit now uses the band down to
6 dB under the peak and weights the phase by 0.3, which leaves the
second pole at ss at its 1 MHz bound (none is visible there).
``signoff sim signoff/arlume.toml model --corner tt,ss,ff`` (extracted
core) then gives fh_err_pct 0.05, 4.0 and 0.2 %.

The 20 dB range at ss stays within 1 dB of its -3 dB level from 0.7 to
3 kHz, so its fitted poles put the model's upper -3 dB point near
2.1 kHz against 677 Hz on the transistors. The model_fh row judges the
32 dB range only, and the datasheet gives this as a limit of the model.

8.3 The second circuit fault
----------------------------

The first fault tried for the gain bank, its series NMOS with their
p-wells on VSS in place of GB, left every row met: fl_lo 2.4e-5 Hz and
19.95 dB at ss in the 20 dB range (``signoff sim signoff/arlume.toml
channel --at gain=0``, patched copy). At W = 20 the series switch is
strong enough at ss without the forward-biased well. The second, its
gates on GAIN in place of GB, gave 22.96 dB at tt in the 32 dB range but
no operating point at ss, which the sign-off counts as an error and not
as a catch. The fault kept is the bank at two units a side, which reads
22.56 dB in the 20 dB range at tt (function_tt 2.56 dB).

8.4 Mismatch with the two-phase start-up
----------------------------------------

``make mc`` (100 fixed-seed samples at tt in each range, schematic
netlists) on the start-up of note 7.24:

- 32 dB range: gain 31.82 to 31.91 dB, fH 214 to 385 Hz, fL 1.8 to
  3.6 mHz, supply current 58.2 to 68.5 nA. Sample 20 has no operating
  point in regulation (and so no start-up records). 35 of the 100 samples
  end some record with a node more than 5 mV off by 50 ms (worst, the
  output common mode 30.8 mV high).
- 20 dB range: gain 19.71 to 19.96 dB, fH 1.0 to 3.1 kHz, supply current
  58.4 to 69.1 nA. Sample 20 is out of regulation again. In samples 18,
  20, 22, 82 and 88 the response peaks between 1.5 and 3 kHz by more than
  3 dB over its midband, so fL reads 1.5 to 1.7 kHz and fl_lo is missed
  there. 21 samples end a record with a node more than 5 mV off (worst,
  the output common mode 36.5 mV high). None is latched.

The peaks have not been traced yet. The likely cause is the common-mode
path of design review T5, a positive loop 1.5 dB from regenerating at tt
that mismatch can push further. They stay listed until that path is
repaired.

8.5 The pair's offset at ss: what holds X
-----------------------------------------

Over mismatch at ss the channel is out of regulation: ``signoff sim
signoff/arlume.toml psrr --corner ss,ff --at gain=1 --samples 20``
(extracted core) finds 18 of 20 samples at ss with the outputs 170 to
370 mV apart, while at ff every sample is in regulation (worst PSRR
43.3 dB). One ss sample (sample 2) was run again with every node of the
DC path printed, on the schematic netlists so that devices can be
probed:

.. list-table::
   :header-rows: 1

   * - Node or branch
     - Value
   * - OUTP, OUTN, VMID
     - 414.0, 114.9, 205.5 mV
   * - X1 - VA, X2 - VA
     - 2.1, 5.3 uV
   * - tee nodes T1, T2
     - 43.5, 45.5 mV (VA 42.1 mV)
   * - arm from OUTN to T1, its three pairs
     - 114.9, 89.8, 64.3, 43.5 mV
   * - current in that arm, in the arm from T1 to X1
     - 0.12 fA, 0.003 fA
   * - current in RB's bypass MSX1N, off (VGS -42 mV)
     - 0.002 fA, with 0.95 pS of channel conductance

The output side of each tee carries about 0.1 fA at 0 C whatever the
output does, because its pairs each hold 25 mV, past their linear range.
The off bypass of RB ties X to VA with about 1 pS, so the tee moves X by
3 uV for 300 mV between the outputs. The DC feedback for the pair's
offset is a factor of about 1e-5, the channel is open loop at DC, and the
pair's offset drives the outputs to the rails. A narrower or longer
bypass alone cannot fix this. The arm from T1 to X1 conducts 6 fS a pair
near zero bias (0.003 fA over 0.45 mV a pair), so RB's twelve pairs
alone would still hold X with about 0.5 fS, and 0.1 fA could then move X
by 0.2 mV at most, well under the pair's offset.

The repair needs a DC path for the offset that does not rest on
pseudo-resistors: a DC servo of the outputs' difference acting on stage 1
(a transistor-driven integrator, slow enough that its corner stays under
the 1 Hz fL at ff with the loop's gain), or DC feedback devices biased so
that their conductance follows the corners. A loop whose node is held
only through pseudo-resistors does not settle in use, so a pseudo-resistor
low-pass in the servo is ruled out.

Attempt 1, a DC servo on the trim gates (a one-off copy of the project,
schematic netlists, not kept): MN2T's gate and CY2 moved to a second
trim node VT2 with its own copy of the outer amplifier and start-up hold,
and an NMOS pair (``W = 4``, ``L = 16``, gates on OUTP and OUTN, a 25 pA
tail from VN) sinking from VT and VT2. ``signoff sim signoff/arlume.toml
channel --corner tt,ss,ff --at gain=1 --schematic`` then gave -9.4,
-3.4 and 13.9 dB with fL at 334, 193 and 420 Hz: the servo closes its
loop inside the band. The pair's 12.5 pA a side into about 2 pF on each
trim node integrates with a unity frequency near 30 Hz (an estimate from
the pair's subthreshold gm), and the path from a trim gate to the outputs
has a gain of the order of a thousand, so the servo's loop crosses in the
kilohertz range. A corner under 1 Hz would need a million times less, far
below what a transistor biased above its leakage gives on chip
capacitors.

Attempt 2, RB's bypasses MSX1N and MSX2N at ``W = 0.42``, ``L = 4`` in
place of ``W = 4``, ``L = 1``, some forty times less off conductance
(copy, schematic netlists; ``signoff sim signoff/arlume.toml psrr
--corner ss --at gain=1 --samples 20 --schematic``): X1 - X2 grows from
a few microvolts to 90 to 160 uV, and 19 of 20 samples are still out of
regulation with the outputs at the rails. The tee's saturated 0.1 fA
moves X by a tenth of a millivolt, under the pair's offset.

Attempt 3, with attempt 2's bypasses and the tee's shunt on VMID in
place of SB, so that the output arm sits near zero bias (the same run):
X1 - X2 reaches 0.8 to 3 mV, but the arm from the tee to X now holds
160 mV and its saturated current lifts X 8 to 11 mV over VA (x_at_va is
5 mV), and 19 of 20 samples stay out of regulation.

The three attempts bound the repair. A DC feedback conductance G from an
output to X works with CF as a high-pass at about G/(2 pi CF), so fl_hi
at 1 Hz allows G of at most 3 pS at ff. X's other conductance to VA,
the bypass and RB, must stay under about 20 G at every corner for a DC
gain of 20 or less for the pair's offset, and the path must bridge the
level between the outputs (VMID) and X (VA), which is +160 mV at ss and
-130 mV at ff, without carrying current at the operating point.
Pseudo-resistors fail the first two at 0 C and a transistor servo fails
the first. The choice is left for the next revision of the plan.

8.6 The common-mode path and the coupling of VT to stage 1
----------------------------------------------------------

The common-mode loop through CF, CBANK and RFB and both stages peaked at
-1.46 dB at tt in the 20 dB range (design review T5). CY1 and CY2 couple
stage 1's outputs to VT, whose trim devices then pull the common mode
back: a local common-mode feedback above the outer loop's band that does
not touch the differential signal. The peak against CY (units a side,
``signoff sim signoff/arlume.toml stab --corner tt,ss,ff --at gain=0``,
schematic netlists):

.. list-table::
   :header-rows: 1

   * - CY
     - Peak, tt / ss / ff
     - pm_diff at tt
   * - 2 (before)
     - -1.31 / -1.78 / -13.06 dB
     - 82.1 deg
   * - 4
     - -3.85 / -4.10 / -15.54 dB
     - 77.5 deg
   * - 8
     - -5.56 / -5.65 / -17.28 dB
     - 69.1 deg
   * - 12
     - -6.24 / -6.25 / -17.98 dB
     - 62.7 deg
   * - 16
     - -6.61 / -6.57 / -18.37 dB
     - 57.8 deg

Halving CVT (VT to VB) moved the peak by 0.2 dB only. With CY at 16 units
on the extracted core the peak is -7.29, -7.24 and -18.38 dB, but the
latched starts no longer recovered at tt and ff (at tt CMC ended 154 mV
off after the high start, and latch_ms at ff was 53.5 ms). CY1 and CY2
put 16 pF on VT, about six times the 3 pF that the outer amplifier's
25 pA drove before. CY at 10 and 12 units showed the same on the
extracted core (CMC 57 and 82 mV off at the end of the high start at tt).
The outer amplifier is now four units (MOA1, MOA1B and MOA2 at
``mult=4``), so that the outer loop keeps its speed. With CY at 16 units
and the outer amplifier at four (extracted core):

- stab, 20 dB range: peak -7.09, -7.10 and -18.21 dB, pm_diff 56.7,
  67.8 and 65.6 deg, pm_cmfb 89.2, 78.8 and 90.4 deg.
- stab, 32 dB range: peak -17.06, -16.73 and -29.31 dB.
- startup: 28.4, 22.5 and 35.5 ms; latch 43.3, 43.5 and 38.0 ms, met at
  every corner for the first time.
- supply: the 0.1 ms ramp 27.0, 23.8 and 37.6 ms; the 30 ms ramp 13.8
  and 20.9 ms at tt and ss, and still no value at ff (X's common mode
  9.0 mV low, VT 8.2 mV high at the end); the dip 4.5, 4.9 and 37.0 ms.
- channel, 32 dB range: fH 274, 188 and 365 Hz. The 20 dB range at tt
  now peaks 0.76 dB over its midband at 631 Hz (the CI run's ``model``
  bench, its .ac of the transistors), the cost of pm_diff falling to
  56.7 deg.

The core grows to 199,800 um2 (DRC and LVS clean). The project's own rows
cm_loop_peak (at most -6 dB in both ranges), fh_margin (fH of the 32 dB
range at least 165 Hz) and idd_corner (supply current at each corner's
own supply and temperature at most 85 nA; 84.2 nA at ff, 70 C, 0.55 V
before this change) now hold these.

8.7 The body path's share of stage 1
------------------------------------

``signoff sim signoff/arlume.toml body --corner tt,ss,ff --at gain=1``
(``benches/body.py``, extracted core) drives stage 1 from its own input
nets in the running channel and compares its gain at 10 Hz with the
bodies as drawn and with them held at AC ground. The body path adds 4.3 %
of stage 1's transconductance at tt and 4.8 % at ss. At ff it measures
-1.1 %. X reaches each body through CB against CW at about 0.19, so the
body carries a fifth of the input, and the NMOS's body transconductance
is only a part of its gate's. Stage 1's gain is 25.0, 22.8 and 29.0 dB at
tt, ss and ff in this run.

8.8 Mismatch after the common-mode repair, at tt and at ss
----------------------------------------------------------

``make mc`` at tt on the circuit of note 8.6 (commit b361ba2, schematic
netlists):

- 32 dB range: gain 31.82 to 31.92 dB, fH 249 to 511 Hz, fL 1.8 to
  3.6 mHz, supply current 59.1 to 68.1 nA. Sample 20 is out of
  regulation. 54 samples end a start-up record with a node more than
  5 mV off at 50 ms (worst, the output common mode 37.2 mV high).
- 20 dB range: gain 19.71 to 19.96 dB, fH 1.12 to 1.51 kHz, fL 0.8 to
  2.4 mHz, supply current 59.2 to 68.2 nA. Sample 20 is out of
  regulation and none is latched. 40 samples end a record more than 5 mV
  off (worst, the output common mode 42.4 mV high).

The peaks of note 8.4 are gone: no sample of the 20 dB range has its
lower -3 dB point above 2.4 mHz. More samples than before end a record
with the output common mode over 5 mV off, which the start-up rows at
the nominal corners do not show.


``make mc CORNER=ss`` (100 fixed-seed samples at ss, schematic netlists,
commit b361ba2) finds 99 of 100 samples out of regulation in each range,
with no start-up records for them. The one sample in regulation ends a
start-up record with the output common mode 22.2 mV (32 dB range) and
20.6 mV (20 dB range) off at 50 ms. This is the open DC loop of note 8.5,
and it stays listed until the DC path for the pair's offset is repaired.

8.9 Stage 2's nulling resistance over supply and temperature
------------------------------------------------------------

``signoff sim signoff/arlume.toml stab --corner tt,ff --at gain=0 --at
vdd=0.45 --at temp=0`` (extracted core) gave pm_diff 47.2 deg with
typical transistors and 29.7 deg with fast ones, against the
specification's 45 deg. ``channel`` at the same points read a peak of
3.1 and 6.1 dB over the 10 Hz gain near 1.3 and 1.4 kHz in the 20 dB
range, so its lower -3 dB point read 762 and 1024 Hz. No bench had put
typical or fast transistors cold at the low supply. The operating point
of the ff deck, printed device by device:

.. list-table::
   :header-rows: 1

   * - Node or device
     - ff, 0 C, 0.45 V
     - tt, 0 C, 0.45 V
   * - VMID, as a share of VDD
     - 261 mV, 0.58
     - 235 mV, 0.52
   * - MZ1: Vgs, Vth (source at the output)
     - 189 mV, 534 mV
     - 214 mV, 551 mV
   * - MZ1: resistance from its gds
     - 126 MOhm
     - 94 MOhm
   * - MN3: current, gm
     - 7.1 nA, 235 nS
     - 7.8 nA, 256 nS

The nulling NMOS (``W = 21``, ``L = 1``, gate on VDD) has VDD less VMID
as its drive, least where VMID sits high (fast devices) at the low
supply and cold. A one-off deck of the vmid cell and that device alone
gave 2.0 MOhm (ss, 70 C, 0.55 V) to 129 MOhm (ff, 0 C, 0.45 V) over the
27 crossings of tt, ss and ff with 0.45, 0.5 and 0.55 V and 0, 27 and
70 C. Ideal resistors in place of MZ1 and MZ2 on a copy (a diagnosis,
not kept) bound the window: with 5, 10, 20, 35 and 60 MOhm the worst
pm_diff over those crossings was 47.6, 49.7, 53.5, 57.0 and 52.9 deg,
and pm_cmfb stayed over 67 deg.

Attempt 1: each MZ biased from a replica, a diode-connected LVT NMOS
(``W = 60``, ``L = 0.5``) with its source on the output, fed by one of
MP3's units (0.5 nA), and MZ at 1.8 times its width. MZ's resistance is
then about UT over 1.8 times the unit's current, whatever its threshold.
The one-off deck gave 28 to 51 MOhm, and ``stab`` pm_diff 56.8 to
86.7 deg over the crossings. But ``channel`` at ss read 31.68 dB in the
32 dB range (31.85 before) and ``function`` at ss 0.32 dB: at the cold,
low supply the replica's gate sits 40 mV under VDD, the unit drops into
triode, and through the diode it loads the output with 4.6 nS against
stage 2's own 3.7 nS. Not kept.

Attempt 2, taken: a 75 pA copy of the load current from two stacked
PMOS of ``L = 20`` on CMC, a diode of one finger (``W = 18``,
``L = 0.5``) and MZ of twelve such fingers. The load on the output falls
with the current, and more than in proportion because the diode's Vgs
falls too: at most 0.48 nS, at the cold, low supply (one-off deck). MZ
reads 25 to 42 MOhm over the 27 crossings in that deck, and 31 to
42 MOhm in the channel's operating points (32.5 MOhm at tt). ``signoff
sim signoff/arlume.toml stab --corner tt,ss,ff --at gain=0 --at
vdd=0.45,0.5,0.55 --at temp=0,27,70`` (extracted core): pm_diff 57.0 deg (ff, 27 C, 0.55 V)
to 86.2 deg (tt, 70 C, 0.55 V), 60.6 deg at ff and 63.0 deg at tt at
0 C and 0.45 V; pm_cmfb 78.6 to 90.3 deg. At the three corners
(``--corner tt,ss,ff``): pm_diff 61.7, 69.2 and 74.4 deg, pm_cmfb 81.2,
81.2 and 90.3 deg, cm_loop_peak -7.34, -6.77 and -17.63 dB (20 dB range)
and -17.39, -16.32 and -27.80 dB (32 dB range). ``channel`` in the
32 dB range: 31.91, 31.84 and 31.78 dB, fH 258, 199 and 332 Hz; in the
20 dB range at 0 C and 0.45 V the peak is 0 and 0.13 dB (tt, ff) and the
lower -3 dB point 0.06 and 2.1 mHz. ``function`` 0.085 and 0.036 dB at tt
(32 and 20 dB ranges), 0.17 and 0.05 dB at ss, 0.26 and 0.41 dB at ff.
The supply current grows by the two copies, 0.15 nA (idd_corner 84.4 nA
at ff, 70 C, 0.55 V). The row pm_diff_cold_low of ``signoff/arlume.toml``
holds the two new crossings in CI.

Two crossings of ss transistors give the stability bench no value, on
the old stage 2 as on the new one, and stand in ``signoff/pending``. At
70 C, at each supply, the output common mode rests 37 to 40 mV over
VMID in the 20 dB range (the bench's window is 30 mV): the CMFB holds
its sense node CM at VMID (229.0 against 229.7 mV at 0.45 V) while the
outputs sit at 267.4 mV, so some current crosses the sense
pseudo-resistors; it was not traced. With the window at 60 mV on copies
of the decks pm_diff is 71.2, 76.6 and 84.0 deg. At 0 C and 0.55 V
Newton, gmin and source stepping find no operating point; with vntol
1e-2 and reltol 5e-3 on a copy pm_diff is 67.1 deg.
