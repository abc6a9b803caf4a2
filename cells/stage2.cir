* ----------------------------------------------------------------------
* stage2.cir : common-source second stage with Miller compensation
* ----------------------------------------------------------------------
.subckt stage2 VDD VSS Y1 Y2 OUTP OUTN CMC

* common sources
XMN3 OUTP Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=15 ; 15 units of MND, N2 = 1.5
XMN4 OUTN Y2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=15 ; matches MN3

* loads
XMP3 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=15 ; 1.5 times MPR
XMP4 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=15 ; matches MP3

* Miller compensation
* The nulling device is a PMOS with its gate on VSS, because an NMOS with
* its gate on VDD is all but off at ss (14 GOhm at 0.45 V, 0 C).
XCC1 OUTP CZ1 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=6 ; 3 pF, fH at least 165 Hz in the 32 dB range
XCC2 OUTN CZ2 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=6 ; matches CC1
XMZ1 CZ1 VSS Y1 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ; 130 MOhm at ss, 19 at tt, 4 at ff
XMZ2 CZ2 VSS Y2 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ; matches MZ1

* wire loads
CWO1 OUTP VSS 50f ; wire load estimate
CWO2 OUTN VSS 50f ; wire load estimate
.ends
