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
XCC1 CZ1 Y1 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=6 ; 3 pF, fH 199 Hz at ss in the 32 dB range
XCC2 CZ2 Y2 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=6 ; matches CC1

* nulling devices and their replicas
* Each replica diode carries a small copy of the load current with its
* source on its own output, so MZ's gate sits one diode voltage above that
* output and MZ's resistance is about UT over twelve times that current,
* whatever the threshold, supply and output level. A gate on VDD spread
* 2 to 129 MOhm, because VDD less VMID is only 0.19 V at ff, 0 C, 0.45 V.
XMPZ1A GZ1 CMC PZ1 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=1.4 nf=1 ; with MPZ1B about 75 pA, so that its triode load on OUTP stays under 0.5 nS where GZ1 nears VDD
XMPZ1B PZ1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=1.4 nf=1 ; L 20 is the longest the kit bins
XMDZ1 GZ1 GZ1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 ; one finger of MZ1 for an exact ratio, its Vgs leaves MPZ1A 29 mV at ff, 0 C, 0.45 V
XMZ1 OUTP GZ1 CZ1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=216 nf=12 ; twelve fingers of MDZ1, 31 to 42 MOhm in the channel; wide so that GZ1 stays under VDD at ff, 0 C, 0.45 V, short to keep its area near 110 um2
XMPZ2A GZ2 CMC PZ2 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=1.4 nf=1 ; matches MPZ1A
XMPZ2B PZ2 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=1.4 nf=1 ; matches MPZ1B
XMDZ2 GZ2 GZ2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=18 nf=1 ; matches MDZ1
XMZ2 OUTN GZ2 CZ2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=216 nf=12 ; matches MZ1

* wire loads
CWO1 OUTP VSS 50f ; wire load estimate
CWO2 OUTN VSS 50f ; wire load estimate
CWG1 GZ1 VSS 10f ; wire load estimate
CWG2 GZ2 VSS 10f ; wire load estimate
.ends
