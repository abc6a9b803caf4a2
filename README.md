# Arlume ECG input channel

Arlume is the ECG input channel of a wearable patch SoC in SKY130. It is a
capacitively coupled, fully differential two-stage amplifier on the 0.5 V
logic rail (0.45 to 0.55 V, 0 to 70 C) that draws under 100 nA with its
reference current. The input stage is a body-driven, inverter-based
pseudo-differential pair of LVT devices: each input drives a PMOS gate and,
through a MIM capacitor, the body of an NMOS in its own deep n-well. A
replica-bias loop sets the NMOS gates (VB) from the reference current, the
replica's PMOS gate voltage (VA) is fed forward to the pair's gates, and a
slow outer loop trims the NMOS through a second gate (VT) so that stage 1's
output common mode holds. The GAIN pin selects 32 dB (high) or 20 dB
(low). The channel has no trim and no logic.

## 1. Block diagram

```
          fbnet                          core (drawn)                     stage2, cmfb
 INP --CIN 40u--+-- X1 --> MP1 gate; CB1 --> MN1 body -- Y1 --> MN3 -- OUTP --+-- 2 pF
                |          (MN1 = main part on VB + trim part on VT)          |
                |          (B1: CB1 5u from X1, CW1 20u to VSS, clamp)        |
                +--CF 1u------------------------------------------- OUTN     |
                +--CBANK 3u--LVT series switch, shunt (GAIN low) -- OUTN     |
                +--RFB: tee of LVT pairs, shunt to SB ------------- OUTN     |
                +--RB (12 LVT pairs) + NMOS bypass on SB --> VA              |
                +--CS 6u --> VA (replica's PMOS gate) <-- RS <-- reference SB|
 INN  (mirror image: X2, Y2, MN4, OUTN, feedback to OUTP)                     |
                                                                             |
 IREF --> MND (VN) --> replica MPR/MNR (CYR 20u) + error amplifier --> VB    |
 CMFB amplifier (tail from VN) --> CMC (MP3/MP4 loads) <-- output CM sense <--+
 outer CM amplifier (stage 2's current against IREF) --> VT (trim parts)
 VDD --> vmid (diode-connected LVT inverter, start-up branch on SA) --> VMID
 rail detector (U) --> first timer (CSA) --> SA: VB on the replica's diode
                   --> second timer (CST) --> ST/STB: X and VA on SB, VT on VB,
                       bodies at VSS, outputs shorted, CM sense bypassed
```

Unit u is one `cap_mim_m3_1` of 16 um x 16 um, about 0.5 pF. The 32 dB
range uses CIN/CF = 40 and the 20 dB range CIN/(CF + CBANK) = 10.

## 2. Results

The table lists the figures of the specification's rows from the last CI
run, `.ci/run` on a fresh clone of this revision, which runs
`signoff run signoff/arlume.toml` through `make test`. Every row runs on
the drawn core extracted by Magic (capacitance only), simulated inside the
channel with the schematic netlists of the other cells; the stability
bench breaks its loops in that extracted core too. The corners are tt
(27 C, 0.5 V), ss (0 C, 0.45 V) and ff (70 C, 0.55 V). "No value" means
that the bench gave no figure because some judged node had not settled.
Rows not met are listed with their reasons in `signoff/pending`.

That CI run (commit 8c8b6fd; the commits after it change documents and
comments only, and give the same netlists) took 8 minutes 52 seconds on
eight cores and passed: `signoff run
signoff/arlume.toml` ended SIGNOFF OPEN (everything that failed stands in
`signoff/pending`; both planted circuit faults were caught) and `signoff
run signoff/core.toml` ended SIGNOFF PASS. The model_fh row compares the
Verilog-A model, fitted at each corner, with the transistors. The
datasheet, `doc/datasheet.rst`, gives each figure with its source and the
runs that this table leaves out.

| row | limit | tt | ss | ff | netlist | met |
|---|---|---|---|---|---|---|
| function_tt, gain error (20 / 32 dB range) | at most 1 dB | 0.036 / 0.085 dB | | | extracted core | yes |
| function, gain error (20 / 32 dB range) | at most 1 dB | 0.036 / 0.085 dB | 0.051 / 0.17 dB | 0.41 / 0.26 dB | extracted core | yes |
| gain_hi, 32 dB range at 10 Hz | 31 to 33 dB | 31.91 dB | 31.84 dB | 31.78 dB | extracted core | yes |
| fh_hi, upper -3 dB point | at least 150 Hz | 258 Hz | 199 Hz | 332 Hz | extracted core | yes |
| fl_hi, lower -3 dB point, 32 dB range | at most 1 Hz | 0.0033 Hz | 0.00010 Hz | 0.49 Hz | extracted core | yes |
| fl_lo, lower -3 dB point, 20 dB range | at most 1 Hz | 0.00088 Hz | 0.000026 Hz | 0.15 Hz | extracted core | yes |
| pm_diff, differential loop, 20 dB range | at least 45 deg | 61.7 deg | 69.2 deg | 74.4 deg | extracted core | yes |
| pm_diff_cold_low, the same at 0 C and 0.45 V (project's own) | at least 45 deg | 63.0 deg | | 60.6 deg | extracted core | yes |
| pm_cmfb, CMFB loop | at least 45 deg | 81.2 deg | 81.2 deg | 90.3 deg | extracted core | yes |
| pm_outer_cm, outer CM loop | at least 45 deg | 90.0 deg | 97.6 deg | 88.5 deg | extracted core | yes |
| pm_replica, replica-bias loop | at least 45 deg | 94.8 deg | 101.1 deg | 89.4 deg | extracted core | yes |
| startup, after a 1 ms ramp | at most 50 ms | 28.5 ms | 22.5 ms | 35.1 ms | extracted core | yes |
| noise_hi, 1 to 150 Hz, input-referred | at most 40 uVrms | 9.5 uVrms | 9.4 uVrms | 18.8 uVrms | extracted core | yes |
| psrr_hi at 100 Hz, worst of 20 samples | at least 35 dB | 49.1 dB | | | extracted core | yes |
| idd_hi at 0.5 V, 27 C | at most 100 nA | 63.5 nA | 65.1 nA | 65.0 nA | extracted core | yes |
| idd_lo at 0.5 V, 27 C | at most 100 nA | 63.6 nA | 65.2 nA | 64.9 nA | extracted core | yes |
| model_fh, model's fH against the transistors | at most 15% | 0.29% | 0.39% | 0.11% | model against extracted core | yes |
| noise_hi_stretch (stretch) | at most 25 uVrms | 9.5 uVrms | 9.4 uVrms | 18.8 uVrms | extracted core | yes |
| thd_hi, 5 mVpk at 10 Hz (stretch) | under 1% | 0.073% | | | extracted core | yes |
| x_at_va, X against VA at the operating point (project's own) | at most 5 mV | 0.40 mV | 0.0039 mV | 1.86 mV | extracted core | yes |
| x_settle, X common mode after a 1 ms ramp (project's own) | at most 50 ms | 2.0 ms | 9.6 ms | 7.2 ms | extracted core | yes |
| latch, recovery from the latched states (project's own) | at most 50 ms | 43.4 ms | 44.6 ms | 38.0 ms | extracted core | yes |
| ramp_fast, after a 0.1 ms ramp (project's own) | at most 50 ms | 27.0 ms | 24.0 ms | 37.6 ms | extracted core | yes |
| ramp_slow, after a 30 ms ramp (project's own) | at most 50 ms | 13.8 ms | 16.6 ms | no value | extracted core | no, listed |
| dip, after the rail dips to 0.2 V for 2 ms (project's own) | at most 50 ms | 4.4 ms | 4.8 ms | 37.0 ms | extracted core | yes |
| cm_loop_peak, common-mode loop, 20 / 32 dB range (project's own) | at most -6 dB | -7.3 / -17.4 dB | -6.8 / -16.3 dB | -17.6 / -27.8 dB | extracted core | yes |
| fh_margin, fH of the 32 dB range (project's own) | at least 165 Hz | 258 Hz | 199 Hz | 332 Hz | extracted core | yes |
| idd_corner, at each corner's own supply and temperature, 20 / 32 dB (project's own) | at most 85 nA | 63.6 / 63.5 nA | 54.7 / 55.8 nA | 84.4 / 84.1 nA | extracted core | yes |
| body_fwd, core alone (signoff/core.toml) | at most 5 mV | 0.71 mV | 0.22 mV | 3.75 mV | extracted layout | yes |

The body path adds 4.2 % of stage 1's transconductance at tt (4.7 % at
ss, -1.0 % at ff; `signoff sim signoff/arlume.toml body --at gain=1`,
extracted core).

The start-up is held in two phases by two timers that follow the rail's
level, so it starts after a ramp of up to 30 ms and after a dip (design
notes 7.24). Every start-up row is met at every corner except ramp_slow
at ff, where the release comes before the loops have settled. Over
mismatch at ss the channel does not hold the pair's offset: 18 of 20
samples are out of regulation (design notes 8.5). With slow transistors
at 70 C, and at 0 C with 0.55 V, the stability bench gives no value
(design notes 8.9). These stand in `signoff/pending` with their figures,
as do the last `make mc` run's results (design notes 8.8).

The rows marked as the project's own are in `signoff/arlume.toml`: they
keep cases of the design review (C2, C1, the second round's latched
states, T5, T6, T10 and X1) as rows of the sign-off.
`signoff run signoff/core.toml` judges the drawn core alone: DRC, LVS
against the hand-drawn schematic, extraction, the body_fwd row and the
planted layout fault. `signoff run signoff/arlume.toml` also plants two
circuit faults in copies of the project (stage 2's Miller capacitors
doubled, which halves fH, and the gain bank at two units a side), and
each must fail its row.

The datasheet, `doc/datasheet.rst`, gives every figure with its source
and command, the fitted parameters of the Verilog-A model, the mismatch
and crossing runs, the model's 4 s ripple record, the typical curves and
the integration notes.

![drawn core](doc/core_layout.png)

## 3. Ports

The channel is the subcircuit `arlume` in `spice/arlume.spice`.

| pin | direction | description |
|---|---|---|
| VDD | supply | 0.45 to 0.55 V |
| VSS | supply | ground, also the deep n-wells |
| INP, INN | input | electrodes, AC coupled through CIN |
| OUTP, OUTN | output | differential output, common mode at VMID, 2 pF sampling load each |
| GAIN | input | static; high selects 32 dB, low 20 dB |
| IREF | input | 5 nA reference current into the channel, from the SoC's bias mirror |
| VMID | output | mid-rail, the reference electrode's return |

## 4. Set-up and use

The project needs the design tools of the machine on PATH (ngspice 45,
xschem, Magic, netgen, KLayout, OpenVAF, the SKY130 PDK under
`$PDK_ROOT`) and `signoff`, the project's sign-off command, whose last
line is its verdict: only SIGNOFF PASS is signed off. Python 3 with numpy,
scipy, pytest and matplotlib is installed by the CI script from
`requirements.txt`.

Simulate the whole channel on transistors, with the drawn core extracted,
and print the gain and both -3 dB points (GAIN is hi or lo, CORNER is tt,
ss or ff, VDD and T are optional):

    make channel GAIN=hi CORNER=ss VDD=0.45 T=0

Run the tests, which are what CI runs (pytest, the drawn core, then
`signoff run` on every configuration in `signoff/`, then the pending list):

    make test

`make stab GAIN=lo` prints the phase margins of the differential, common
mode feedback, outer common-mode and replica-bias loops. `make noise`,
`make psrr` and `make gmin` (the gmin sensitivity run) do what they name.
`make mc` (or `make mc CORNER=ss`) runs 100 mismatch samples at tt (or the
corner given) in both ranges on the schematic
netlists and prints one line a sample (gain, fH, fL, VT, YR, supply
current, regulation, and the start-up bench's ramp and latched-start
times), with the count of samples out of regulation and of samples that
latch or do not settle in 50 ms. `make crossings` runs the off-CI corners
of `crossings/crossings.toml` (the transistors' extremes at 0.45 V,
typical and fast transistors at 0 C and 0.45 V, and the passives against
the transistors) with the drawn core extracted; the datasheet, section 7,
gives its results. `make core` draws the core with Magic into
`build/layout/core.gds`, `make lvs` and `make pex` run the sign-off's
match and extraction on it, and `make picture` redraws
`doc/core_layout.png`. `make model` compiles the Verilog-A model with
OpenVAF. `make longrun` fits the model at tt, ss and ff and runs its 4 s
record with the rail's ripple, printing the 1 kHz spur and its largest
harmonic referred to the input. `make plots` redraws the datasheet's
curves from fresh runs.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## 5. Files

| path | contents |
|---|---|
| `cells/*.cir` | cell descriptions, one block a file, with the reason for each size |
| `cells/*.sch` | xschem schematics: generated from the `.cir` files by `tools/mksch.py`, except `core.sch`, drawn by hand |
| `layout/core.tcl` | the Magic script that draws the core |
| `doc/core_layout.png` | picture of the drawn core, made by `layout/picture.py` |
| `spice/arlume.spice` | the channel, hand-written SPICE |
| `benches/` | ngspice testbenches and the stability bench script |
| `measure/` | measurement scripts used by the benches |
| `model/` | the Verilog-A model and its wrapper as the subcircuit `arlume` |
| `tools/` | schematic writer, RFB tee writer, the mismatch run, the model's long record and the plots |
| `tests/` | unit tests and the planted faults |
| `signoff/` | sign-off configurations (channel, drawn core), locked limits and the pending list |
| `doc/design_notes.rst` | design failures met, with cause and fix |
| `doc/design_review.rst` | review findings and the runs that cover them |
| `doc/datasheet.rst`, `doc/plot_*.png` | the datasheet and its curves, made by `tools/plots.py` |
