* ----------------------------------------------------------------------
* arlume.spice : ECG input channel, top level
* ----------------------------------------------------------------------

* IREF and VN are the force and sense pins of the reference diode. VMID's
* start-up branch follows the first hold (SA), so that VMID has settled
* before X is released
.subckt arlume VDD VSS INP INN OUTP OUTN GAIN IREF VMID
xcore   VDD VSS X1 X2 Y1 Y2 IREF IREF VA VT ST STB SB SA core
xstage2 VDD VSS Y1 Y2 OUTP OUTN CMC                   stage2
xcmfb   VDD VSS OUTP OUTN VMID IREF CMC VT ST STB     cmfb
xvmid   VDD VSS VMID SA                               vmid
xfbnet  VDD VSS INP INN X1 X2 OUTP OUTN GAIN VMID SB  fbnet
.ends
