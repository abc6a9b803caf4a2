.. ----------------------------------------------------------------------
.. design_review.rst : review findings and the runs that cover them
.. ----------------------------------------------------------------------

=======================
Arlume design review
=======================

1. Scope
========

The plan of the channel was reviewed against the specification before any
circuit work, and a second review of the plan added two cases on start-up
and on the DC level of X. Each finding is listed below with its failing
case, its severity, the fix taken or the reason it is still open, and the
run that covers it. Runs are ``signoff sim signoff/arlume.toml BENCH``
(or ``signoff run``): on the schematic netlists in sections 2 and 3,
with the drawn core extracted in sections 4 to 6 unless a row says
otherwise. A corner is written as
process, temperature and supply (tt is 27 C, 0.5 V; ss is 0 C, 0.45 V;
ff is 70 C, 0.55 V). "No value" means that the bench refused to print its
figure because the operating point failed or was out of regulation.

2. Findings of the first review
===============================

The table gives the first review's findings in its own numbering.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - R1
     - Stage 1's output common mode tied to a PMOS gate voltage has no
       headroom window over the corners.
     - Fatal
     - NMOS common-source second stage with PMOS loads on CMC; stage 1's
       output common mode at VN. The PMOS unit was resized (design notes
       1.2) so that VA stays about 0.07 V from either rail.
     - ``channel`` and ``function``: tt met (31.90 dB, error 0.09 dB);
       ff 31.19 dB, error 0.86 dB in the 32 dB range; ss no value.
       Still open at ss.
   * - R2
     - The bank's transmission gate cannot be on at ss and off at ff.
     - Fatal
     - T-switch: series gate on the output-side plate and a shunt to VMID,
       on in the 32 dB range.
     - ``channel`` at ff, 32 dB range: 31.19 dB at 10 Hz (no 22 dB
       reading). Fast-hot 0.45 V crossing not run yet.
   * - R3
     - The lower -3 dB budget contradicts its temperature factor.
     - Serious
     - Not yet fixed. RFB is twenty LVT pairs a side, 4.3 Hz at ff
       (design notes 5.2).
     - ``channel``: fl_hi 0.021 Hz tt, 4.3 Hz ff; ss no value. Listed as
       ``arlume:spec:fl_hi`` and ``arlume:spec:fl_lo``.
   * - R4
     - X's common mode settles on the pseudo-resistor time constant.
     - Serious
     - Outer loop on XB, S servo, and start-up bypasses of RB and the S
       pseudo-resistor (design notes 4.1). The loops then enter a limit
       cycle.
     - ``startup`` at tt: no value, the output common mode still swings
       after 100 ms. Listed as ``arlume:spec:startup``.
   * - R5
     - ngspice's gmin swamps the pseudo-resistors.
     - Serious
     - ``gmin=1e-16`` in the [spice] options of every bench.
     - ``signoff sim signoff/arlume.toml gmin --corner tt,ss,ff --at
       gain=1 --schematic`` (the runs of ``make gmin``), gmin 1e-16
       against 1e-17: at tt X moves 25 uV, VA 2.6 uV, VB 1.8 uV and the
       lower -3 dB point 0.006%; at ss X 0.16 mV, VA 0.11 mV, VB 0.08 mV
       and the lower -3 dB point 0.23%; at ff X 0.8 uV and the lower
       -3 dB point under 0.001%. The bodies move under 0.1 nV. Closed.
   * - R6
     - An outer loop acting on the replica's target pushes mismatch into
       the replica.
     - Serious
     - The replica output is held at VN by the error amplifier and its
       current at IREF by the S servo. The outer loop moves X only.
     - ``psrr`` with 20 samples at tt prints YR, VB and CMC a sample:
       worst PSRR 53.1 dB, met.
   * - R7
     - Supply current at ff 27 C loses its margin.
     - Serious
     - VMID at 0.4 nA typical. Not yet fixed: the CMFB amplifier's inputs
       at VMID draw 12.8 nA a branch at ff (design notes 3.3).
     - ``idd``: 55.1 and 54.2 nA at tt. At ff (27 C, 0.5 V) an earlier
       run gave 105.9 nA in the 32 dB range; in the last ``signoff run``
       the operating point there does not converge, so no value. Listed
       as ``arlume:spec:idd_hi`` and ``idd_lo``.
   * - R8
     - The CM sense divider under-corrects, and the regenerative CM path
       was credited to S.
     - Minor
     - Sense capacitors of 6 units a side. S's load is about 1.2 pF, not
       the plan's 0.35 pF, so k is 0.83. Raising k to 0.95 cost the
       common-mode loops most of their margin (design notes 3.5), so the
       fix is not in. Revision 2 of the plan drops the k >= 0.95 target;
       sense_k stays printed.
     - ``channel`` at tt: sense_k 0.83. ``stab`` at tt: peak +2.5 dB, so
       the path is not yet held under 0 dB. ``function`` runs with ripple:
       tt met.
   * - R9
     - Gm and fH were 25% optimistic.
     - Minor
     - Miller capacitors of 7 units a side (3.5 pF) after the PMOS resize.
     - ``channel``: fh_hi 188 Hz tt, 240 Hz ff; ss no value.
   * - R10
     - Amplifier inputs and CMC need near-rail range.
     - Minor
     - Not yet fixed. The error amplifier, servo and CMFB amplifier are
       gate-driven NMOS pairs with PMOS mirrors.
     - ``stab`` at ss: no value. Listed under the stability rows.
   * - R11
     - The NMOS bodies drift with leakage.
     - Serious
     - Deep n-wells at VSS, body pseudo-resistors of LVT pairs, and in
       each p-well a body clamp (LVT NMOS, W 4, L 0.5, gate and drain on
       the body, source on VSS) in place of the kit's pw2nd diodes, whose
       model gave round-off for current (design notes 7.17).
     - ``signoff run signoff/core.toml`` in the CI run (extracted core):
       body_fwd 0.76, 0.23 and 3.95 mV at tt, ss and ff (at most 5 mV),
       with CW1, CW2 and the pair of design notes 7.20. The 6 nV and
       0.7 uV printed before came from the diodes' round-off.

3. Cases of the second review
=============================

The table gives the two cases of the second review, numbered C1 and C2.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - C1
     - At ss, 0 C, 0.45 V X cannot reach VA through RB within the
       start-up limit, and a test against the final value would read a
       stuck node as settled.
     - Serious
     - The start-up bench judges every node against the ``.op`` voltages
       of the same corner, averaged over one ripple period, and gives no
       value when a node ends outside 5 mV. Start-up bypasses across RB,
       the S pseudo-resistor and the sense pseudo-resistors (design notes
       4.1).
     - ``startup``: held at tt before the bypasses (X 42 mV low, XB at
       VSS after 100 ms). With them X moves within milliseconds, but a
       common-mode limit cycle follows: no value at tt, ss and ff. Listed
       as ``arlume:spec:startup``. The case is kept as the project's own
       row ``x_settle`` (figure ``startup.x_settle_ms``, X's common mode
       alone, at most 50 ms): no value at tt, X's common mode ends
       34.5 mV below its operating point after 100 ms
       (``signoff sim signoff/arlume.toml startup --corner tt``,
       schematic). Listed as ``arlume:spec:x_settle``.
   * - C2
     - RFB pulls X towards the output common mode, and XB has no
       headroom to oppose it.
     - Serious
     - RB of one pair against RFB of twenty, so the DC share is a
       twentieth. At ff, 70 C X now sits 0.3 mV from VA with XB 7 mV above
       X. At ss RB saturates at its off current (design notes 5.1).
     - Operating point at ff: met. Transient at ss: X 34 mV above VA with
       XB at 0 V. Listed under every ss row. The case is kept as the
       project's own row ``x_at_va`` (figure ``channel.x_va_mv``, at most
       5 mV): 0.006 mV at tt in both ranges, 0.26 mV at ff in the 32 dB
       range, no value at ff in the 20 dB range and at ss
       (``signoff sim signoff/arlume.toml channel --corner tt`` and
       ``--corner ff``, schematic). Listed as ``arlume:spec:x_at_va``.

4. Second round: the first cut and revision 2
=============================================

The table gives the findings measured on the first cut (S1 to S7) and the
review of revision 2 of the plan (G1 to G5), with what revision 2, now the
channel of this tree, shows. Unless a row says otherwise, the figures come
from ``signoff sim signoff/arlume.toml BENCH --corner C`` with the drawn
core extracted (``stab`` too since design notes 7.17; before, it ran on
the schematic core). The pending key that keeps an open finding visible is named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - S1
     - The channel latches at start-up at tt and ss.
     - Fatal
     - Outer loop on VT, RB to VA, two-way bypasses released after VMID
       and the loops; CMFB loop without CX and stage 2 with a PMOS nulling
       device (design notes 7.3, 7.4); the start-up causes of design notes
       7.7 to 7.9 mended; RB's bypass an NMOS on SB (7.13); the outputs
       shorted while the timer runs (7.15). The bench starts from the
       ramp and from both latched states of the first cut.
     - ``startup`` in the CI run (extracted core): no corner gives a
       startup figure; x_settle 25.4 ms at tt and 80.5 ms at ff, no value
       at ss; no latched start gives a figure. The channel no longer ends
       in a second state (K4); what misses is YR's mean under the ripple,
       15 to 21 mV low at every corner (K5), and at ss VB and X's common
       mode 14 and 17 mV off at 100 ms (design notes 7.20). ``make mc``:
       design notes 7.21. Open: ``arlume:spec:startup``,
       ``arlume:spec:x_settle``, ``arlume:spec:latch``, ``mc-latch``.
   * - S2
     - VMID settles after X's bypass has opened.
     - Serious
     - Start-up branch in vmid, forty copies of the inverter, on while ST
       is high; both halves enabled from ST and the branch's gates
       switched to the rails after it (design notes 7.9).
     - ``startup --corner tt --at gain=0 --schematic``: VMID within
       0.8 mV of its operating point from 5 ms to 100 ms. Stand-alone
       ``.op`` of vmid: the branch moves VMID by 0.8, 0.2 and 5.1 mV at
       tt, ss and ff between on and off. Closed.
   * - S3
     - A node held only through pseudo-resistors is frozen.
     - Serious
     - No loop acts through a pseudo-resistor. X and VA are held only
       through pseudo-resistors after the release, so the bypasses tie
       them to SB, a driven reference, until then; what they hold after
       it is their start-up value, and the start-up bench judges that
       against the operating point.
     - Covered by S1's runs: x_settle 25.4 ms at tt in the CI run; open
       with S1 at ss and ff.
   * - S4
     - The CMFB amplifier's current has no bound.
     - Serious
     - Tail of one MND unit on VN, a copy of IREF at every corner.
     - ``idd`` at 0.5 V, 27 C in the CI run of this revision (``signoff
       run``, extracted core): 60.2, 61.5 and 61.4 nA at tt, ss and ff in
       the 32 dB range. Closed.
   * - S5
     - The lower -3 dB point misses at ff, 70 C.
     - Serious
     - RFB as a tee of 123 pairs' worth.
     - ``channel`` in the CI run (extracted core), 32 dB range: 0.0033,
       9.2e-5 and 0.51 Hz at tt, ss and ff. Closed.
   * - S6
     - No operating point at ss, and at ff in the 20 dB range.
     - Serious
     - ``bypass=0``, operating point to 1 mV and reltol 1e-3 (design notes
       7.1, attempt 4).
     - ``channel`` converges at tt, ss and ff in both ranges, psrr in all
       20 samples. Closed for the operating point.
   * - S7
     - The common-mode loops have 28 to 41 degrees at tt.
     - Serious
     - Slower replica and outer amplifiers, VT coupled to stage 1's
       outputs, CMFB loop without CX and with a halved tail (design notes
       7.3).
     - ``stab`` in the CI run (extracted core, design notes 7.17 and
       7.20): CMFB 68.4, 69.1 and 81.4 deg; outer 93.2, 86.6 and 90.8 deg;
       replica 87.1, 118.7 and 109.0 deg at tt, ss and ff. Closed. (The
       figures of the run before, 68.8, 76.4 and 74.7 deg for the CMFB
       loop on the schematic core, leaned on the kit diodes' round-off:
       K1, K3.)
   * - G1
     - The pair's offset reaches the outputs times 1 + RFB/RB.
     - Fatal
     - RB is twelve pairs, a tenth of the tee's 123 pairs' worth; the tee's
       shunt keeps X within 5 mV of VA (design notes 7.2).
     - ``psrr`` with 20 samples at tt in the CI run (``signoff run``,
       extracted core): all 20 samples in regulation, worst PSRR 47.4 dB.
       ``channel``: x_va_mv 0.42, 0.004 and 1.80 mV at tt, ss and ff. The
       pair at twice the area keeps every ``make mc`` sample in regulation
       (K6).
       Closed as planned; the offset still depends on the
       pseudo-resistors' saturation, and before the DC path takes over
       the offset reaches the outputs through the capacitive gain
       (design notes 7.15).
   * - G2
     - The trim parts on VT do not follow VB.
     - Fatal
     - VT's capacitor returns to VB, and VT is also coupled to Y1 and Y2.
     - ``function`` in the CI run (extracted core): gain error with ripple
       0.088, 0.16 and 0.31 dB in the 32 dB range and 0.010, 0.079 and
       0.077 dB in the 20 dB range at tt, ss and ff. Closed.
   * - G3
     - The open bypass conducts more than RB at ff, 70 C.
     - Serious
     - Not taken as planned. The plan's two stacked PMOS of ``L = 20`` on
       SB, measured alone at ff, 70 C, conduct 1.45 times RB off (X sits
       0.1 V under VDD there, so their gates are only 0.1 V past the
       source); standard-threshold PMOS and wells on VDD were tried as
       well (design notes 7.13). RB's bypass is now one NMOS a side
       (``W = 4``, ``L = 1``) in a p-well on SB inside a deep n-well on
       VDD, with no body effect; the PMOS are gone. The output
       common-mode sense's bypasses are long and narrow (design notes
       7.2).
     - One-off ``.op`` of the devices at ff, 70 C, 0.55 V with 1 mV
       across: off, 0.012 of RB's current; on, 85 MOhm (6.5 MOhm at tt,
       0.5 MOhm at ss). Closed for the bypass; the start-up runs are
       S1's.
   * - G4
     - The replica loop cannot follow the ripple edges.
     - Serious
     - 50 units of MIM from VDD to VB. The ramp then lifts VB to VDD, so
       VB has a start-up bypass to VN (design notes 7.4).
     - ``function``, as G2. Closed for the edges; the mean that the
       ripple leaves on YR is K5.
   * - G5
     - The VA servo's crossover spreads 1600 times.
     - Serious
     - Not taken as planned. A servo was built first (referenced to a
       diode-connected MPR unit, gain about 3), but it compared a copy of
       VB's current, which carries the rail's ripple by design, and
       rectified the ripple into SB by 10 mV at tt and 23 mV at ss
       (design notes 7.7). SB is now an open-loop reference: a PMOS
       diode of four units on five VN sink units, always on, with RS
       (eight pseudo-resistor pairs in parallel) to VA (design notes 7.8
       and 7.11). With no loop there is no crossover to spread.
     - ``startup --corner tt --at gain=0 --schematic``, with the NMOS
       bypasses and before the output short of design notes 7.15: VA
       within 2.0 mV of its operating point from 5 ms to 100 ms. In the
       CI run of this revision (extracted core, tt): VA within 1.2 mV
       from 5 to 20 ms, 3.1 mV low at 50 ms and 5.0 mV low at 100 ms.
       ``idd`` at ss, 27 C in the same run: 61.5 nA. Closed for the
       crossover; VA's drift after the release stands with S1.

5. Crossings
============

The locked corners move the transistors, the supply, the temperature and
the passives together. ``make crossings`` runs the corners of
``crossings/crossings.toml`` once, off CI, on the schematic netlists:

- ``ss_cold_low``: ss transistors, 0 C, 0.45 V, passives typical;
- ``ff_hot_low``: ff transistors, 70 C, 0.45 V, passives typical;
- ``ss_rc_low``: ss transistors, 0 C, 0.45 V, resistors and capacitors
  low;
- ``ff_rc_high``: ff transistors, 70 C, 0.55 V, resistors and capacitors
  high.

The blocks have no benches of their own; each block's shortest benches
are the channel's ``idd`` (an operating point and a 12 ms transient),
``gmin`` (two operating points and their ``.ac``) and ``stab`` (each loop
broken in turn), run at the first two. The channel bench runs at all
four in both ranges. ``idd`` runs at 27 C and 0.5 V at every corner, as
its row says, so there only the process differs. Each line below is the
command's output for that corner (``signoff sim crossings/crossings.toml
BENCH --corner C --at gain=G``, with the drawn core extracted, as
``make crossings`` runs them), for the revision with the body clamps,
CW1 and CW2 and the pair at twice the area (design notes 7.17 and 7.20).

.. list-table::
   :header-rows: 1
   :widths: 14 14 44 28

   * - Bench
     - Corner
     - Figures
     - Rows
   * - ``idd``, 20 dB range
     - ``ss_cold_low``, ``ff_hot_low``
     - 61.5 nA at both
     - idd met (at most 100 nA)
   * - ``gmin``, 20 dB range
     - ``ss_cold_low``
     - gmin 1e-16 against 1e-17: X 0.05 mV, VA 0.04 mV, VB 0.04 mV,
       bodies 0.12 mV; lower -3 dB point 27 uHz, moved 0.68%
     - no row; see below
   * - ``gmin``, 20 dB range
     - ``ff_hot_low``
     - X 0.23 uV; lower -3 dB point 0.158 Hz, moved under 0.001%
     - no row
   * - ``stab``, 20 dB range
     - ``ss_cold_low``
     - differential 108.0 deg, CMFB 68.2 deg, outer 85.9 deg, replica
       118.6 deg, common-mode path peak -9.9 dB
     - all met (at least 45 deg)
   * - ``stab``, 20 dB range
     - ``ff_hot_low``
     - differential 70.3 deg, CMFB 70.7 deg, outer 90.7 deg, replica
       107.7 deg, peak -8.9 dB
     - all met
   * - ``channel``, 32 dB range
     - all four
     - gain 31.27 (``ff_hot_low``) to 31.84 dB; fH 170 Hz
       (``ss_cold_low``) to 265 Hz; fL 0.00010 to 0.593 Hz
       (``ff_hot_low``); X within 1.80 mV of VA
     - gain_hi, fh_hi, fl_hi, x_at_va met
   * - ``channel``, 20 dB range
     - ``ff_hot_low``, ``ff_rc_high``
     - gain 19.81 and 19.93 dB; fL 0.158 and 0.102 Hz; fH 1377 and
       1359 Hz
     - fl_lo met
   * - ``channel``, 20 dB range
     - ``ss_cold_low``, ``ss_rc_low``
     - gain 20.09 and 20.06 dB read at the peak; fL 1407 and 1507 Hz
     - fl_lo missed, as at the locked ss corner (design notes 7.10);
       listed with ``arlume:spec:fl_lo``

Found at the crossings and mended: the ``gmin`` bench swept from 0.01 Hz,
so at ss, 0 C in the 20 dB range, where the lower -3 dB point is a few
microhertz, it found no -3 dB point and gave no value. It sweeps from
1 uHz now; ``make gmin`` at tt, ss and ff in the 32 dB range gives the
figures of R5. The supply current at ss, 27 C was found over its row
while these runs were set up, at the locked ss corner as well (design
notes 7.11 and 7.13), and mended before the runs above. No other block
stopped working or missed a row at the crossings. ``make crossings``
exits 1, since ``signoff sim`` reports fl_lo missed at the ss crossings;
its summary of a 20 dB run also lists gain_hi as missed, a row that
``signoff run`` judges in the 32 dB range only.

6. Found after the second round
===============================

The table gives the cases found while the channel was brought through CI
on the extracted core, numbered K1 to K6. Figures come from ``signoff
sim signoff/arlume.toml BENCH --corner C`` on the extracted core unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - K1
     - The kit's n+ to p-well diode (``diode_pw2nd_05v5``) has a series
       resistance near 1e-11 Ohm in ngspice and a sidewall charge that
       changes form at 0.1 V: its current is round-off in microamperes,
       so the body voltages of every .op were artefacts, and transients
       on the extracted core crawled or stopped (``function`` at ss and
       ff, every ``startup`` run).
     - Fatal
     - The three drawn diodes replaced by body clamps, LVT NMOS of W 4,
       L 0.5 with gate and drain on the body and source on VSS (design
       notes 7.17).
     - ``core_body`` (``signoff sim signoff/core.toml``): fwd_mv 0.69,
       0.37 and 3.08 mV at tt, ss and ff (0.00068 mV before, an
       artefact). ``function`` at ff: under a minute a range, 0.078 and
       0.28 dB. DRC and LVS clean.
   * - K2
     - ngspice starts two OpenMP threads a run; with one run a core in
       ``signoff run`` the CI run took 61 minutes.
     - Serious
     - ``set num_threads=1`` in every bench.
     - The CI run of this revision (README, section 2).
   * - K3
     - ``stab`` broke every loop in the schematic core, which has no
       p-well capacitance; with the clamps its pm_cmfb at ss is 13 deg,
       and with the diodes at ``rs = 0`` 36 deg (76 deg with the kit's
       diodes, an artefact of K1).
     - Serious
     - The bench breaks the replica loop in whichever core the channel
       lists, so CI runs every loop on the drawn core (design notes
       7.17).
     - ``stab --corner tt,ss,ff --at gain=0``: pm_cmfb 74.1, 50.2 and
       68.3 deg; all four margins met. On the schematic netlists pm_cmfb
       at ss stays under 45 deg.
   * - K4
     - With the bodies floating, X reaches each NMOS body at about 0.8 and
       its common mode drives stage 1 through them: at tt the channel
       falls from its operating point into a second state under the
       rail's ripple (YR near VSS, VB about 50 mV high), held by the
       ripple rectified in the error amplifier's mirror. ``function`` at
       tt in the 20 dB range: 2.885 dB of gain error in the CI run of
       commit 9e5deb4; ``make mc`` found it in every sample of the 20 dB
       range.
     - Fatal
     - CW1 and CW2, 20 MIM units from each pair body to VSS (X reaches the
       body at about a fifth), with the CMFB cell's Miller capacitors of
       4 units; three attempts recorded before (design notes 7.18 and
       7.20).
     - ``signoff run signoff/arlume.toml``: function at most 0.31 dB at
       every corner; at tt the start-up ends in the operating state
       (x_settle 25.4 ms). ``make mc``: design notes 7.21.
   * - K5
     - YR's mean sits 15 to 21 mV under its .op value with the rail's
       ripple on, so the start-up rows, judged against the .op without
       ripple, miss at every corner.
     - Serious
     - Not mended (the ripple's mean on YR, design notes 7.7, 7.18 and
       7.20). Listed with the start-up rows.
     - ``startup --corner ff --at gain=0`` with the clamps: YR 20.9 mV low
       at 100 ms, and a run from the .op with the ripple alone 20.6 mV
       low. With CW1 and CW2: 20.2, 16.2 mV low at tt and ff.
   * - K6
     - The channel's offset leaves regulation in about 2 of 100 mismatch
       samples (outputs railed, X1 and X2 4 mV apart: the pair's offset
       outruns the pseudo-resistors' range).
     - Serious
     - The pair's and the replica's devices at twice the area (NMOS W 2.8,
       L 5.6; PMOS W 2, L 8.5, the same W/L); RB of 24 pairs was tried
       and left one sample out (design notes 7.20).
     - ``signoff sim signoff/arlume.toml channel --corner tt --at gain=1
       --samples 100 --schematic``: none of 100 out of regulation (2 as
       drawn before). psrr_hi's 20 samples in regulation.

7. Third round: the channel on the extracted core
=================================================

The third review read and ran a clean clone of the channel on the
extracted core and reported T1 to T11. The table gives each case with
the fix taken in this revision, or what it waits for. Runs are on the
extracted core, 20 dB range for start-up and stability, unless the row
says otherwise; ``sim`` stands for ``signoff sim signoff/arlume.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - T1
     - ``make channel GAIN=hi CORNER=ss VDD=0.45 T=0`` passed the three
       conditions in one ``--at``, which the sign-off reads as a sweep
       of gain, and the simulation targets did not build the drawn core.
     - Serious
     - One ``--at`` a condition; every simulation target depends on the
       core's GDS. ``.ci/run`` runs the command after the sign-off.
     - The command in a fresh clone of this revision (not beside the
       specification's folder): 31.84 dB, fL 9.3e-5 Hz, fH 174 Hz, extracted
       core, 21 s. ``make stab GAIN=lo``, ``make noise``, ``make psrr``,
       ``make gmin``, ``make core``, ``make lvs``, ``make pex`` and
       ``make picture`` ran there too. ``make mc SAMPLES=2`` stopped on
       the start-up reader's new arguments; mended, it ran. The CI run of
       this revision runs the command after the sign-off.
   * - T2
     - The bank's series transmission gate (W 1, L 1, at the output
       common mode) is 1.78 GOhm at ss: fl_lo read 1394 Hz. With the
       bank connected, the 20 dB range at ss had pm_diff 33 deg and
       pm_cmfb 20 deg, hidden before by the bank dropping out.
     - Fatal
     - Series switch: one LVT NMOS of W 20, L 1 a side, its body on its
       gate, 2.05 MOhm on at ss and 8.3 TOhm off at ff, 70 C. Stage 2's
       nulling device an LVT NMOS (W 21, L 1, gate on VDD, 49 MOhm at
       ss), the CMFB tail at three MND units and its Miller capacitors at
       9 units, the outer amplifier at half its current (design notes
       7.22, two attempts).
     - ``sim channel --corner tt,ss,ff --at gain=0``: fl 8.5e-4, 2.4e-5
       and 0.150 Hz, no peak; ``stab``: pm_diff 84.1, 107.2 and 74.6
       deg, pm_cmfb 64.0, 56.9 and 88.1 deg. gain_hi at the ff 0.45 V
       crossing 31.345 dB.
   * - T3
     - YR swings about 0.1 V with the rail's ripple and the error
       amplifier's one input device rectifies it: YR's mean 15 to 20 mV
       under VN.
     - Serious
     - CYR of 20 units in place of 4 (design notes 7.23, with 12 and 36
       units also run). The replica loop keeps its margin.
     - One-off deck from the operating point with the ripple (schematic):
       YR's mean -0.2, -1.8 and -1.6 mV at tt, ss and ff, 32 to 55 mV
       peak to peak. ``sim stab --corner tt,ss,ff --at gain=0``:
       pm_replica 77.5, 77.5 and 94.4 deg; ``sim startup``: see T4.
   * - T4
     - At ss X, VA, VT, VB and the output common mode move for 100 ms
       after the release.
     - Serious
     - No conductive branch drives X: the release came with stage 1 and
       the outputs at a rail, and the capacitors on X carried their
       settling into it (the charge through each, design notes 7.24).
       The start-up now holds X until the replica, CMFB and outer loops
       have settled, VT on VB, the bodies at VSS and VB on the replica's
       diode, and VMID's start-up branch ends before X is released.
     - ``sim startup --corner tt,ss,ff --at gain=0``: startup 28.8, 33.0
       and 37.0 ms, x_settle 3.1, 28.2 and 7.2 ms, all met (52.5 ms at
       ss before). latch at ss has no value (output common mode 5.6 and
       5.5 mV low), listed.
   * - T5
     - The common-mode path through CF, CBANK and RFB peaks at -1.55 dB
       at tt in the 20 dB range.
     - Serious
     - Stage 1's own common-mode gain lowered: CY1 and CY2 (stage 1's
       outputs to VT) at 16 units in place of 2, and the outer amplifier
       at four units so that the outer loop keeps its speed with the
       larger load on VT (design notes 8.6). Row cm_loop_peak of the
       project's own, at most -6 dB in both ranges.
     - ``sim stab --corner tt,ss,ff --at gain=0,1``: -7.09, -7.10 and
       -18.21 dB (20 dB range), -17.06, -16.73 and -29.31 dB (32 dB
       range); pm_diff 56.7 deg at tt. Met.
   * - T6
     - fH in the 32 dB range is 151.3 Hz at ss against its 150 Hz floor.
     - Serious (margin)
     - Stage 2's changes for T2 and the larger CY raise it. Rows
       fh_margin (at least 165 Hz) and idd_corner (at most 85 nA at each
       corner's own supply and temperature) of the project's own.
     - CI run of commit 85caf5a: fh_margin 274, 188 and 365 Hz;
       idd_corner at most 84.3 nA (ff, 70 C, 0.55 V). Met.
   * - T7
     - The body drive is at about a fifth (CW against CB); no figure
       gives its share of stage 1's transconductance.
     - Observation
     - The ``body`` bench prints the share (design notes 8.7). No larger
       coupling is taken.
     - ``sim body --corner tt,ss,ff --at gain=1``: 4.3, 4.8 and -1.1 %.
   * - T8
     - Four leaf schematics are written from SPICE by a general writer.
     - Serious (style)
     - Open: waits for the leaf cells drawn by hand in xschem.
     - None yet.
   * - T9
     - The start-up post stopped at the first figure without a value, so
       the CI run printed none, and the README quoted a figure of no run.
     - Serious
     - Each record gives its own figures, the sign-off receives every
       figure that has a value, and every node still off is named with
       its distance (``measure/startup.py`` and its tests).
     - ``sim startup --corner ss --at gain=0``: startup_ms and
       x_settle_ms printed, latch_ms named with the output common mode
       5.6 and 5.5 mV low.
   * - T10
     - The timer fired only when the ramp outran MST: on a 30 ms ramp ST
       never rose and the channel did not start; a dip did not re-arm
       it.
     - Fatal
     - Two timers on the rail's level with a rail detector (design notes
       7.24, six attempts); the project's own rows ramp_fast, ramp_slow
       and dip on the ``supply`` bench.
     - ``sim supply --corner tt,ss,ff --at gain=0 --at case=1,2,3``: tt
       28.5, 18.9 and 24.5 ms, ss 32.9 ms, no value and 23.5 ms, ff
       38.1 ms, no value and 38.0 ms. The 30 ms ramp at ss and ff is
       listed (X's common mode 19.2 and -12.5 mV off at the end).
   * - T11
     - Over mismatch at ss 19 of 20 psrr samples are out of regulation:
       the pseudo-resistors cannot hold the pair's offset at 0 C.
     - Fatal for the product
     - Open: the DC path for the offset and psrr rows at ss and ff wait
       for the mismatch and margins work.
     - ``sim psrr --corner ss,ff --at gain=1 --samples 20``: 18 of 20 out
       of regulation at ss, 20 of 20 in regulation at ff (43.3 dB worst).
       The DC path's currents at ss and three attempts on copies (a
       servo on split trim gates, weaker bypasses, the tee's shunt on
       VMID), none holding, are in design notes 8.5. Listed.

8. Found with the model and the datasheet
=========================================

Building the model, its faults and the datasheet brought up the cases in
the table below, in the project's own numbering.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - D1
     - The noise bench's decade sweep ended at 141 Hz, so noise_hi left
       out the top of its 1 to 150 Hz band.
     - Minor
     - The band is swept in 1 Hz steps (design notes 8.1).
     - ``sim noise --corner tt,ss,ff --at gain=1``: 9.51, 9.40 and
       18.81 uVrms (9.31, 9.24 and 18.83 before).
   * - D2
     - Over mismatch at tt, 5 of 100 samples of the 20 dB range peak
       by more than 3 dB between 1.5 and 3 kHz, so fL reads 1.5 to
       1.7 kHz (schematic netlists).
     - Serious
     - Not traced on its own; the common-mode path's repair of T5
       removed it (design notes 8.4 and 8.8).
     - ``make mc`` before the repair: samples 18, 20, 22, 82 and 88.
       After it (commit b361ba2): fL at most 2.4 mHz in every sample of
       the 20 dB range.
   * - D3
     - The model's two real poles do not follow the 20 dB range at ss,
       whose response stays near its -3 dB level from 0.7 to 3 kHz.
     - Observation
     - None: the model_fh row judges the 32 dB range; the datasheet
       gives the limit (design notes 8.2).
     - ``sim model --corner ss``: fitted 20 dB range -3 dB point near
       2.1 kHz against 677 Hz on the transistors.
   * - D4
     - ``make mc`` stopped at its first start-up record since the
       start-up reader took the operating point's targets.
     - Minor
     - The mismatch script reads the targets first (review T1).
     - ``make mc SAMPLES=2`` in a fresh clone, then ``make mc``.
   * - D5
     - No document gave the supply ramp that the figures need, or the
       pair's offset at the outputs over mismatch.
     - Minor
     - Datasheet and README: ramp within 30 ms, hold timing, offset at
       the outputs.
     - None (documents).

9. Found at the crossings after the third round
===============================================

Typical and fast transistors at 0 C and 0.45 V, a crossing that no run
had covered, brought up the case in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - X1
     - pm_diff 29.7 deg at ff, 0 C, 0.45 V, where the nulling NMOS's
       drive (VDD less VMID) is least.
     - Fatal
     - Replica-biased MZ (design notes 8.9); row pm_diff_cold_low.
     - ``sim stab``: 57.0 deg worst of 23 crossings.
