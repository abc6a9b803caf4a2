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
* The nulling device is an NMOS on the output side with its gate on VDD,
* so its gate drive is VDD less the output common mode. That falls towards
* ff with the threshold, and the resistance spreads 3 to 1 from ss to tt
* against 7 to 1 for a PMOS on Y with its gate on VSS.
XCC1 CZ1 Y1 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=6 ; 3 pF, fH 174 Hz at ss in the 32 dB range
XCC2 CZ2 Y2 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=6 ; matches CC1
XMZ1 OUTP VDD CZ1 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=21 nf=1 ; 49 MOhm at ss, 16 at tt, 4.4 at ff, under 55 for pm_diff at ss and over 15 for pm_cmfb at tt
XMZ2 OUTN VDD CZ2 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=21 nf=1 ; matches MZ1

* wire loads
CWO1 OUTP VSS 50f ; wire load estimate
CWO2 OUTN VSS 50f ; wire load estimate
.ends
