* ----------------------------------------------------------------------
* cmfb.cir : output common-mode loop and outer common-mode loop
* ----------------------------------------------------------------------
.subckt cmfb VDD VSS OUTP OUTN VMID VN CMC VT ST STB

* linear common-mode sense
XCM1 CM OUTP sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 ; 0.5 pF, part of the output load budget
XCM2 CM OUTN sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 ; matches CM1
XMRC1A RC1 OUTP OUTP OUTP sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; LVT pair, well on its source, sets the DC of CM
XMRC1B RC1 CM CM CM sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRC2A RC2 OUTN OUTN OUTN sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRC1A
XMRC2B RC2 CM CM CM sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRC1B

* CMFB amplifier
XMCT CS VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=3 ; three MND units, 1.5 nA, gain for the loop's lower crossover at ss
XMCI1 DA CM CS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 mult=16 ; W/L 80, CS only 24 mV above VSS at ss, where the tail carries 1.0 nA
XMCI2 DB VMID CS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 mult=16 ; matches MCI1
XMCL1 DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=2 ; half the unit density, DA 0.06 V above CS at ss
XMCL2 DB DB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=2 ; matches MCL1
XMCO1 CMC DA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=2 ; matches MCL1, sources into CMC
XMCO2 NE DB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=2 ; matches MCL2
XMCD NE NE VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ; MND unit
XMCO3 CMC NE VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ; matches MCD, sinks from CMC

* CMFB compensation
XCF1 CMC OUTP sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=9 ; 4.5 pF across MP3, keeps the upper crossover clear of the common-mode peak near 0.8 kHz at tt
XCF2 CMC OUTN sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=9 ; matches CF1

* outer common-mode amplifier
XMOA1 VT CMC VTS VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 mult=4 ; with MOA1B an MP3 copy at about 100 pA, four units for the 16 pF that CY1 and CY2 put on VT
XMOA1B VTS CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 mult=4 ; stacked, L 20 is the longest the kit bins
XMOA2 VT VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=0.42 nf=1 mult=4 ; four MND copies at about 25 pA each, 20 at ss and 32 at ff

* start-up bypasses of the sense pseudo-resistors
XMSC1N CM ST OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ; long and narrow: its off leakage stays under the sense pairs' current, which sets CM
XMSC1P CM STB OUTP OUTP sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MSC1N, well on the output so that STB does not couple into CM
XMSC2N CM ST OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ; matches MSC1N
XMSC2P CM STB OUTN OUTN sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MSC1P

* start-up short of the outputs: the pair's offset drives the outputs apart
* while X is held at VA, and the sense's bypasses alone cannot hold them, so
* CM stored a mean of clipped outputs at the release (design notes 7.15)
XMSON OUTP ST OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ; wide, so that it holds the outputs together against stage 2's nanoamps at ss
XMSOP OUTP STB OUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ; as MSON, for outputs near VDD at ff

* wire loads
CWCM CM VSS 20f ; wire load estimate
CWCC CMC VSS 30f ; wire load estimate
CWVT VT VSS 20f ; wire load estimate
.ends
