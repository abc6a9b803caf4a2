* ----------------------------------------------------------------------
* cmfb.cir : output common-mode loop and outer common-mode loop
* ----------------------------------------------------------------------
.subckt cmfb VDD VSS OUTP OUTN VMID VN VA CMC XB

* linear common-mode sense
XCM1 CM OUTP sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 ; 0.5 pF, part of the output load budget
XCM2 CM OUTN sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 ; matches CM1
XMRC1A RC1 OUTP OUTP OUTP sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; LVT pair, well on its source, sets the DC of CM
XMRC1B RC1 CM CM CM sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRC2A RC2 OUTN OUTN OUTN sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRC1A
XMRC2B RC2 CM CM CM sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRC1B

* CMFB amplifier
XMCF1 PC CM VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=3 ; 1.5 nA at CM = VMID
XMCF2 PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=3 ; mirror diode
XMCF3 CMC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=3 ; mirror output
XMCF4 CMC VMID VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=3 ; reference side, matches MCF1
XMCF5 CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 ; class-A load, MPR copy at 0.5 nA puts CMC at VA
XMCF6 CMC VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ; 0.5 nA standing current

* outer common-mode amplifier
XMOA1 XB CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=2 ; MP3 copy at 1 nA
XMOA2 XB VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=2 ; MND copy at 1 nA
XCXB XB VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=2 ; dominant pole of the outer loop

* start-up timer
XCST VDD ST sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=2 ; as in the core, about 7 ms
XMST ST VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ; about 50 pA

* start-up bypasses of the sense pseudo-resistors
XMSC1 CM ST OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ; CM follows the outputs during start-up
XMSC2 CM ST OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ; matches MSC1

* wire loads
CWCM CM VSS 20f ; wire load estimate
CWCC CMC VSS 30f ; wire load estimate
.ends
