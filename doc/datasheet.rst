.. ----------------------------------------------------------------------
.. datasheet.rst : Arlume ECG input channel datasheet
.. ----------------------------------------------------------------------

==============================
Arlume ECG input channel
==============================

1. Description
==============

Arlume is the ECG input channel of a wearable patch SoC in SKY130. It is a
capacitively coupled, fully differential two-stage amplifier that runs
from the patch's 0.5 V logic rail and draws about 65 nA with its 5 nA
reference current. The static GAIN pin selects a midband gain of 32 dB
(high) or 20 dB (low). The channel has no trim and no logic.

The input stage is a body-driven, inverter-based pseudo-differential pair
of low-threshold devices. Each input drives a PMOS gate and, through a MIM
capacitor, the body of an NMOS in its own deep n-well. A replica-bias loop
sets the NMOS gates from the reference current, the replica's PMOS gate
voltage is fed forward to the pair's gates, and a slow outer loop trims
the NMOS through a second gate so that the stage's output common mode
holds. The second stage is a fully differential common-source stage with
Miller compensation and a continuous-time common-mode feedback amplifier.
Its nulling devices are biased from replica diodes on the outputs, so the
differential loop keeps its phase margin over supply and temperature.
Stacked MOS pseudo-resistors give the DC paths. A start-up circuit that
follows the rail's level holds the slow nodes for about 30 ms after a
fast ramp, and again after a dip.

The block diagram shows the signal path and the bias loops. Unit u is one
``cap_mim_m3_1`` of 16 um by 16 um, about 0.5 pF.

.. code-block:: text

              fbnet                      core (drawn)                 stage2, cmfb
     INP --CIN 40u--+-- X1 --> MP1 gate; CB1 --> MN1 body -- Y1 --> MN3 -- OUTP -- 2 pF
                    +--CF 1u --------------------------------------- OUTN
                    +--CBANK 3u -- series switch, shunt (GAIN low) -- OUTN
                    +--RFB, RB pseudo-resistors
     INN  (mirror image: X2, Y2, MN4, OUTN, feedback to OUTP)

     IREF --> VN --> replica and error amplifier --> VB (pair's NMOS gates)
     replica's PMOS gate --> VA (fed forward to X1, X2 through RB)
     CMFB amplifier --> CMC (stage 2's loads); outer loop --> VT (trim gates)
     VDD --> diode-connected inverter --> VMID
     rail detector --> first timer (SA) --> second timer (ST): start-up holds

2. Pins
=======

The channel is the subcircuit ``arlume`` of ``spice/arlume.spice``. Its
pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Type
     - Description
   * - VDD
     - supply
     - 0.45 to 0.55 V
   * - VSS
     - supply
     - ground, also the bias of the deep n-wells under the input pair
   * - INP, INN
     - analog input
     - electrode inputs, AC coupled through 20 pF each
   * - OUTP, OUTN
     - analog output
     - differential output about VMID, for a 2 pF sampling load each
   * - GAIN
     - digital input
     - static range select: high for 32 dB, low for 20 dB
   * - IREF
     - bias input
     - 5 nA reference current into the channel
   * - VMID
     - analog output
     - mid-rail, the return of the reference electrode

3. Operating conditions
=======================

The figures of this datasheet hold under the conditions of the table
below, which are those of every testbench.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply
     - 0.45 to 0.55 V, with 20 mV peak-to-peak square ripple at 1 kHz
       (1 us edges)
   * - Supply ramp
     - from 0 V to the supply within 30 ms
   * - Temperature
     - 0 to 70 C
   * - Reference current
     - 5 nA from a source of 2 GOhm and 1 pF
   * - Electrodes
     - 51 kOhm in parallel with 47 nF per lead, the reference lead to VMID
   * - Output load
     - 2 pF from each output to ground

The corners are tt (typical devices, 27 C, 0.5 V), ss (slow devices, high
resistance and capacitance, 0 C, 0.45 V) and ff (fast devices, low
resistance and capacitance, 70 C, 0.55 V).

4. Electrical characteristics
=============================

The table below gives every row of the specification and the project's
own rows with the figure at each corner. Unless a row says otherwise, the
figures come from the CI run of commit 8c8b6fd (``.ci/run`` on a fresh
clone with an empty HOME, which runs ``signoff run signoff/arlume.toml``;
the later commits change documents and comments only, and give the same
netlists) on the extracted core: the drawn
core extracted by Magic (capacitance only) inside the channel, with the
other cells from their schematics. The bench named in the last column is
run by ``signoff sim signoff/arlume.toml BENCH --corner tt,ss,ff``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 11 14

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Bench
   * - Gain error in a transient through the electrodes with ripple, 20 / 32 dB range, typical corner (function_tt)
     - at most 1 dB
     - 0.036 / 0.085 dB
     - typical only
     - typical only
     - extracted core
     - function
   * - Gain error as above at every corner (function)
     - at most 1 dB
     - 0.036 / 0.085 dB
     - 0.051 / 0.166 dB
     - 0.41 / 0.26 dB
     - extracted core
     - function
   * - Midband gain at 10 Hz, 32 dB range (gain_hi)
     - 31 to 33 dB
     - 31.91 dB
     - 31.84 dB
     - 31.78 dB
     - extracted core
     - channel
   * - Upper -3 dB point, 32 dB range (fh_hi)
     - at least 150 Hz
     - 258 Hz
     - 199 Hz
     - 332 Hz
     - extracted core
     - channel
   * - Upper -3 dB point, 32 dB range, with margin (fh_margin, own)
     - at least 165 Hz
     - 258 Hz
     - 199 Hz
     - 332 Hz
     - extracted core
     - channel
   * - Lower -3 dB point, 32 dB range (fl_hi)
     - at most 1 Hz
     - 3.3 mHz
     - 0.10 mHz
     - 0.49 Hz
     - extracted core
     - channel
   * - Lower -3 dB point, 20 dB range (fl_lo)
     - at most 1 Hz
     - 0.88 mHz
     - 0.026 mHz
     - 0.15 Hz
     - extracted core
     - channel
   * - Phase margin, differential loop, 20 dB range (pm_diff)
     - at least 45 deg
     - 61.7 deg
     - 69.2 deg
     - 74.4 deg
     - extracted core
     - stab
   * - Phase margin as above at 0 C and 0.45 V (pm_diff_cold_low, own)
     - at least 45 deg
     - 63.0 deg
     - the ss corner itself
     - 60.6 deg (low R and C)
     - extracted core
     - stab
   * - Phase margin, CMFB loop (pm_cmfb)
     - at least 45 deg
     - 81.2 deg
     - 81.2 deg
     - 90.3 deg
     - extracted core
     - stab
   * - Phase margin, outer common-mode loop (pm_outer_cm)
     - at least 45 deg
     - 90.0 deg
     - 97.6 deg
     - 88.5 deg
     - extracted core
     - stab
   * - Phase margin, replica-bias loop (pm_replica)
     - at least 45 deg
     - 94.8 deg
     - 101.1 deg
     - 89.4 deg
     - extracted core
     - stab
   * - Peak of the common-mode loop, 20 / 32 dB range (cm_loop_peak, own)
     - at most -6 dB
     - -7.34 / -17.39 dB
     - -6.77 / -16.32 dB
     - -17.63 / -27.80 dB
     - extracted core
     - stab
   * - Start-up after a 1 ms ramp (startup)
     - at most 50 ms
     - 28.5 ms
     - 22.5 ms
     - 35.1 ms
     - extracted core
     - startup
   * - Input-referred noise, 1 to 150 Hz, 32 dB range, estimate from .noise (noise_hi; stretch at most 25 uVrms)
     - at most 40 uVrms
     - 9.53 uVrms
     - 9.42 uVrms
     - 18.82 uVrms
     - extracted core
     - noise
   * - Input-referred PSRR at 100 Hz, worst of 20 mismatch samples, 32 dB range (psrr_hi)
     - at least 35 dB
     - 49.1 dB
     - typical only
     - typical only
     - extracted core
     - psrr
   * - THD, 5 mV peak at 10 Hz, 32 dB range (thd_hi, stretch)
     - under 1 %
     - 0.073 %
     - typical only
     - typical only
     - extracted core
     - thd
   * - Supply current with IREF at 0.5 V, 27 C, 32 dB range (idd_hi)
     - at most 100 nA
     - 63.5 nA
     - 65.1 nA
     - 65.0 nA
     - extracted core
     - idd
   * - Supply current with IREF at 0.5 V, 27 C, 20 dB range (idd_lo)
     - at most 100 nA
     - 63.6 nA
     - 65.2 nA
     - 64.9 nA
     - extracted core
     - idd
   * - Supply current with IREF at the corner's own supply and temperature, 20 / 32 dB range (idd_corner, own)
     - at most 85 nA
     - 63.6 / 63.5 nA
     - 54.7 / 55.8 nA
     - 84.4 / 84.1 nA
     - extracted core
     - idd
   * - Model's upper -3 dB point against the transistors, 32 dB range (model_fh)
     - at most 15 %
     - 0.29 %
     - 0.39 %
     - 0.11 %
     - model against extracted core
     - model
   * - X within VA at the operating point, worst range (x_at_va, own)
     - at most 5 mV
     - 0.40 mV
     - 0.0039 mV
     - 1.86 mV
     - extracted core
     - channel
   * - X's common mode settled after a 1 ms ramp (x_settle, own)
     - at most 50 ms
     - 2.0 ms
     - 9.6 ms
     - 7.2 ms
     - extracted core
     - startup
   * - Recovery from the latched states (latch, own)
     - at most 50 ms
     - 43.4 ms
     - 44.6 ms
     - 38.0 ms
     - extracted core
     - startup
   * - Settled after a 0.1 ms ramp (ramp_fast, own)
     - at most 50 ms
     - 27.0 ms
     - 24.0 ms
     - 37.6 ms
     - extracted core
     - supply
   * - Settled after a 30 ms ramp (ramp_slow, own)
     - at most 50 ms
     - 13.8 ms
     - 16.6 ms
     - no value
     - extracted core
     - supply
   * - Settled after the rail dips to 0.2 V for 2 ms (dip, own)
     - at most 50 ms
     - 4.4 ms
     - 4.8 ms
     - 37.0 ms
     - extracted core
     - supply
   * - Forward bias of the input pair's bodies, core alone (body_fwd)
     - at most 5 mV
     - 0.71 mV
     - 0.22 mV
     - 3.75 mV
     - extracted layout
     - core_body (signoff/core.toml)

Three figures have no limit of their own but are given for the
integrator. The 20 dB range's gain at 10 Hz is 19.96, 19.95 and 19.59 dB
and its upper -3 dB point 1336, 1149 and 1051 Hz at tt, ss and ff
(extracted core, ``channel`` with ``--at gain=0``). At tt it peaks
0.16 dB over its midband at 562 Hz (the ``model`` bench's .ac of the
transistors in the same CI run). The differential
output swing, where stage 2's small-signal gain has fallen to a tenth, is
367, 305 and 303 mV peak (the ``model`` bench's DC sweep of stage 2 inside
the channel, extracted core). The body path adds 4.2 %,
4.7 % and -1.0 % of stage 1's transconductance at tt, ss and ff
(``signoff sim signoff/arlume.toml body --at gain=1``, extracted core):
X reaches each NMOS body at about a fifth, through CB against CW.

5. Behavioural model
====================

``model/arlume.va`` is a Verilog-A model of the whole channel, compiled by
OpenVAF and loaded into ngspice with ``pre_osdi``. It is continuous-time
only: a band-pass of midband gain, lower pole, upper pole and second pole
for each range, selected by the GAIN pin, an input-referred white and
flicker noise source, the rail coupled into the input at the fitted PSRR,
a tanh limit at the output swing, and the supply and reference currents.
``model/channel.spice`` wraps it as the subcircuit ``arlume``, so any
testbench of the channel runs it in place of the transistors.

The ``model`` bench fits the parameters at each corner from runs of the
transistors at that corner (the channel's .ac in both ranges, its .noise
and PSRR, its operating point, and a DC sweep of stage 2 for the swing),
writes them as the card ``arlume_fit`` into its run folder, compiles the
model and compares its .ac with the transistors'. The fitted parameters
of the CI run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss
     - ff
   * - Midband gain, 32 dB range (a_hi)
     - 31.92 dB
     - 31.84 dB
     - 31.79 dB
   * - Lower pole, 32 dB range (fl_hi)
     - 3.33 mHz
     - 0.100 mHz
     - 0.491 Hz
   * - Upper pole, 32 dB range (fh_hi)
     - 265.5 Hz
     - 201.1 Hz
     - 381.3 Hz
   * - Second pole, 32 dB range (fp2_hi)
     - 1697 Hz
     - 2997 Hz
     - 902 Hz
   * - Midband gain, 20 dB range (a_lo)
     - 20.07 dB
     - 19.99 dB
     - 19.64 dB
   * - Lower pole, 20 dB range (fl_lo)
     - 0.869 mHz
     - 0.026 mHz
     - 0.151 Hz
   * - Upper pole, 20 dB range (fh_lo)
     - 1927 Hz
     - 1611 Hz
     - 1531 Hz
   * - Second pole, 20 dB range (fp2_lo)
     - 1927 Hz
     - 1611 Hz
     - 1531 Hz
   * - White noise density, input-referred (en_white)
     - 689 nV/rtHz
     - 701 nV/rtHz
     - 462 nV/rtHz
   * - Flicker noise density at 1 Hz, input-referred (en_flicker)
     - 1898 nV/rtHz
     - 1757 nV/rtHz
     - 7619 nV/rtHz
   * - PSRR, input-referred, nominal devices (psrr_db)
     - 59.2 dB
     - 60.2 dB
     - 61.6 dB
   * - Output swing, differential peak (swing)
     - 387 mV
     - 321 mV
     - 319 mV
   * - Supply current without IREF, at the corner's supply and temperature (idd)
     - 53.4 nA
     - 47.3 nA
     - 74.3 nA
   * - IREF pin voltage (vn)
     - 239.5 mV
     - 292.2 mV
     - 167.8 mV
   * - VMID over VDD (vmid_ratio)
     - 0.530
     - 0.458
     - 0.593

The model's swing is the measured swing divided by the square root of
0.9, so that its tanh limit also drops the gain to a tenth at the
measured output. The model's supply current is that of the operating
point without ripple. The idd rows average the current over a transient
with the ripple, which reads 4.9 nA more at tt (63.5 nA with IREF, against
53.4 nA plus the 5.25 nA of the IREF branch).

The model's upper -3 dB point in the 32 dB range is within 0.29, 0.39 and
0.11 % of the transistors' at tt, ss and ff (the model_fh row). In the
20 dB range its fitted poles, two equal ones at each corner, put the
upper -3 dB point at 1238, 1035 and 984 Hz against 1336, 1149 and 1051 Hz
on the transistors (computed from the fitted poles, not simulated).

6. Mismatch
===========

``make mc`` runs 100 fixed-seed mismatch samples at one corner in each
range on the schematic netlists and prints one line a sample. Its last
run at tt, on commit b361ba2, gave the results below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 32 dB range
     - 20 dB range
   * - Gain at 10 Hz
     - 31.82 to 31.92 dB
     - 19.71 to 19.96 dB
   * - Upper -3 dB point
     - 249 to 511 Hz
     - 1.12 to 1.51 kHz
   * - Lower -3 dB point
     - 1.8 to 3.6 mHz
     - 0.8 to 2.4 mHz
   * - Supply current at 0.5 V, 27 C
     - 59.1 to 68.1 nA
     - 59.2 to 68.2 nA
   * - Out of regulation
     - 1 of 100 (sample 20)
     - 1 of 100 (sample 20)
   * - A start-up record not within 5 mV by 50 ms
     - 54 of 100
     - 40 of 100

The out-of-regulation count judges the output common mode (within 30 mV
of VMID) and the rails (each output 30 mV inside them), not the outputs'
difference. The pair's offset reaches the outputs at about the
capacitive gain after power-up and leaves only with the lower pole's
time constant, so some samples hold their outputs far apart for minutes.

At ss (``make mc CORNER=ss``, same commit) 99 of 100 samples are out of
regulation in each range (section 11). PSRR over the specification's 20
samples at tt is 49.1 dB at the worst sample (``psrr``, extracted core).

7. Crossings
============

The locked corners move the transistors, supply, temperature and passives
together. ``make crossings`` runs the shortest benches at corners that
cross them (``crossings/crossings.toml``), all at 0.45 V unless named:
slow transistors at 0 C and fast ones at 70 C with typical passives,
typical transistors at 0 C with typical passives and fast ones at 0 C
with their low passives (where VDD less VMID is least), and the
transistors' extremes against the opposite passives. Its last run, with
the circuit of commit 0c20239 and the extracted core, gave the figures
below. Every row is met at each
crossing; the command still exits 1 because ``signoff sim`` judges the
gain_hi row on the 20 dB range's runs as well. The row pm_diff_cold_low
holds the differential loop at the two cold crossings of typical and fast
transistors in CI.

The first table gives the channel bench in both ranges.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Crossing
     - Gain and fH, 32 dB range
     - fL, 32 / 20 dB range
     - Gain and peak over it, 20 dB range
   * - ss, 0 C
     - 31.84 dB, 223 Hz
     - 0.11 / 0.030 mHz
     - 19.95 dB, none
   * - ff, 70 C
     - 31.37 dB, 246 Hz
     - 0.59 / 0.17 Hz
     - 19.74 dB, 0.12 dB
   * - tt, 0 C
     - 31.86 dB, 233 Hz
     - 0.23 / 0.059 mHz
     - 19.96 dB, none
   * - ff, 0 C, low R and C
     - 31.86 dB, 269 Hz
     - 7.9 / 2.1 mHz
     - 19.96 dB, 0.13 dB
   * - ss, 0 C, low R and C
     - 31.84 dB, 253 Hz
     - 0.13 / 0.034 mHz
     - 19.95 dB, none
   * - ff, 70 C, 0.55 V, high R and C
     - 31.78 dB, 260 Hz
     - 0.38 / 0.12 Hz
     - 19.59 dB, none

The second table gives the stability and supply current benches in the
20 dB range at the crossings of the transistors alone.

.. list-table::
   :header-rows: 1
   :widths: 22 34 16 28

   * - Crossing
     - Phase margins: differential, CMFB, outer, replica
     - Peak of the common-mode loop
     - Supply current at 0.5 V and 27 C / at the crossing's own
   * - ss, 0 C
     - 68, 81, 97, 101 deg
     - -6.9 dB
     - 65.1 / 54.6 nA
   * - ff, 70 C
     - 64, 89, 90, 90 deg
     - -14.5 dB
     - 65.0 / 72.6 nA
   * - tt, 0 C
     - 63, 80, 90, 100 deg
     - -6.7 dB
     - 63.6 / 59.6 nA
   * - ff, 0 C, low R and C
     - 61, 79, 90, 95 deg
     - -7.2 dB
     - 64.9 / 59.8 nA

The gmin sensitivity run (gmin ten times lower) moves fL by 0.82 % and X
by 0.05 mV at the slow crossing, and by at most 0.05 % and 0.33 mV at the
other three.

8. Supply ripple over a long record
===================================

The 4 s record is too long for the transistors, so it runs on the model.
``make longrun`` fits the model at tt, ss and ff with the ``model`` bench,
then runs each corner for 4 s with the benches' 20 mV, 1 kHz square
ripple (1 us edges) on the rail and a 1 mV peak, 10 Hz differential input
in the 32 dB range, and measures over the last 3 s. The table gives the
spur at 1 kHz and its largest harmonic, both referred to the input by the
signal's gain, with the fitted PSRR and with PSRR at the specification's
35 dB floor.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 16 14 14 16

   * - Corner
     - PSRR in the model
     - Gain at 10 Hz
     - Spur at 1 kHz, input-referred
     - Under the 1 mV input
     - Largest harmonic
     - Harmonic, input-referred
   * - tt
     - 59.2 dB (fitted)
     - 31.89 dB
     - 3.08 uVpk
     - -50.2 dB
     - 3 kHz
     - 0.20 uVpk
   * - tt
     - 35 dB (floor)
     - 31.88 dB
     - 50.0 uVpk
     - -26.0 dB
     - 3 kHz
     - 3.27 uVpk
   * - ss
     - 60.2 dB (fitted)
     - 31.80 dB
     - 2.31 uVpk
     - -52.7 dB
     - 3 kHz
     - 0.20 uVpk
   * - ss
     - 35 dB (floor)
     - 31.79 dB
     - 42.2 uVpk
     - -27.5 dB
     - 3 kHz
     - 3.56 uVpk
   * - ff
     - 61.6 dB (fitted)
     - 31.74 dB
     - 2.54 uVpk
     - -51.9 dB
     - 3 kHz
     - 0.13 uVpk
   * - ff
     - 35 dB (floor)
     - 31.74 dB
     - 53.9 uVpk
     - -25.4 dB
     - 3 kHz
     - 2.73 uVpk

These figures come from the model (``make longrun``, each corner's card
fitted on the extracted core; about 25 s of ngspice a corner). The
model's noise sources are silent in a transient, so the record holds the
ripple and the signal only. The fitted
PSRR is that of the nominal channel with the extracted core. Over mismatch
the transistors' PSRR at 100 Hz falls to 49.1 dB at tt, between the two
records.

9. Typical curves
=================

The plots below are made by ``make plots`` (``tools/plots.py``) from fresh
runs on the extracted core; each names its command in its caption. The
gain of both ranges at the three corners:

.. image:: plot_gain.png

The input-referred noise density of the 32 dB range:

.. image:: plot_noise.png

PSRR against frequency over the 20 mismatch samples at tt:

.. image:: plot_psrr.png

Start-up on the 1 ms ramp at tt in the 20 dB range:

.. image:: plot_startup.png

The drawn core (``make picture``):

.. image:: core_layout.png

10. Integration notes
=====================

- IREF must be a 5 nA current into the channel from the SoC's bias
  mirror. The testbenches give it a source impedance of 2 GOhm and 1 pF,
  and every figure here assumes that.
- VMID is the return of the reference electrode and the outputs' common
  mode. It is a diode-connected inverter of about 0.4 nA, so it must drive
  nothing but the reference lead (51 kOhm with 47 nF) and high-impedance
  inputs such as the sampling capacitors' common mode.
- GAIN is static and is meant to be set before the rail comes up. A
  change while the channel runs has not been simulated.
- The supply range is 0.45 to 0.55 V. The start-up timers run from the
  rail detector's threshold. After a ramp of 1 ms or less the hold ends
  about 20 to 40 ms after the rail has come up, after a slower ramp
  sooner, and again after the rail dips (the testbenches dip it to 0.2 V
  for 2 ms). On a ramp slower than 30 ms the hold ends before the rail is
  up, the channel settles late and the supply current stays over 100 nA
  for a time after power-up. Each output drives 2 pF.

11. Known limits
================

The channel has the limits listed below. Each is measured, or derived
from a figure above where it says so.

- Over mismatch at ss the pair's offset is not held: 18 of 20 samples
  are out of regulation, with the outputs 170 to 370 mV apart
  (``signoff sim signoff/arlume.toml psrr --corner ss --at gain=1
  --samples 20``, extracted core, commit 796ed44, whose DC path this
  revision keeps). At 0 C the off bypass of RB holds X at VA and the
  feedback tee carries about 0.1 fA, so the channel is open loop at DC
  there. ``make mc CORNER=ss`` finds 99 of 100 samples out of regulation
  in each range on this revision. At ff all 20 psrr samples hold (43.3 dB
  worst PSRR). At tt 1 sample of 100 is out of regulation (``make mc``).
- Over mismatch at tt, about half of the samples end a start-up record
  with the output common mode more than 5 mV off its operating point at
  50 ms (up to 42 mV).
- An electrode step decays with the lower pole's time constant, so X's
  common mode and the outputs take about 1/(2 pi fL) to recover: about
  50 s at tt, 27 minutes at ss (0 C) and 0.3 s at ff in the 32 dB range.
  This is derived from fL; no transient of an electrode step was run.
- On a 30 ms supply ramp at ff the hold is released before the loops
  have settled, and X's common mode is still 8.9 mV under its operating
  point 60 ms after the rail is up.
- The supply current at ff, 70 C and 0.55 V is 84.4 nA, close to the
  85 nA that the project holds it to.
- With slow transistors at 70 C the output common mode rests 37 to 40 mV
  over VMID in the 20 dB range at every supply, because the CMFB holds its
  sense node at VMID while the outputs sit higher (``signoff sim
  signoff/arlume.toml stab --corner ss --at gain=0 --at vdd=0.45,0.5,0.55
  --at temp=70``, extracted core, which gives no margins there). With
  slow transistors at 0 C and 0.55 V the bench finds no operating point.
  One-off copies of those decks with a wider window or looser tolerances
  give pm_diff of 71 to 84 deg and 67 deg there (design notes 8.9).
- Over mismatch, a sample whose outputs sit far apart after power-up has
  less output swing, and a millivolt input on it loses gain and distorts
  (seen at tt).
- The noise figures are estimates from .noise; ngspice has no noise in
  transient analysis.
- The model follows the 32 dB range closely. Its noise, PSRR, swing and
  currents are fitted but not compared with the transistors in a
  simulation of the model.
