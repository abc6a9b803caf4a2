* ----------------------------------------------------------------------
* fbnet.cir : input, feedback and gain-bank capacitors, T-switches
* ----------------------------------------------------------------------
.subckt fbnet VDD VSS INP INN X1 X2 OUTP OUTN GAIN VMID

* input capacitors
XCIN1 X1 INP sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=40 ; 40 units, 32 dB against CF1
XCIN2 X2 INN sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=40 ; matches CIN1

* feedback capacitors, crossed
XCF1 X1 OUTN sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 ; 1 unit
XCF2 X2 OUTP sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 ; matches CF1

* gain bank
XCK1 X1 P1 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=3 ; 3 units, 20 dB with CF1
XCK2 X2 P2 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=3 ; matches CK1

* T-switch, series gates
XMTN1 P1 GB OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ; on in the 20 dB range
XMTP1 P1 GAIN OUTN VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ; on in the 20 dB range
XMTN2 P2 GB OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ; matches MTN1
XMTP2 P2 GAIN OUTP VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ; matches MTP1

* T-switch, shunts
XMSN1 P1 GAIN VMID VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ; on in the 32 dB range
XMSP1 P1 GB VMID VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ; on in the 32 dB range
XMSN2 P2 GAIN VMID VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ; matches MSN1
XMSP2 P2 GB VMID VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ; matches MSP1

* GAIN inverter
XMGP GB GAIN VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ; static pin, standard Vt for low leakage
XMGN GB GAIN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ; static pin, standard Vt for low leakage

* feedback pseudo-resistors, 20 LVT pairs a side; every pair is sized as the first
XMRF1A1 RF1M1 X1 X1 X1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; twenty times RB, so the regenerative DC path through it stays weak
XMRF1B1 RF1M1 RF1N1 RF1N1 RF1N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRF1A2 RF1M2 RF1N1 RF1N1 RF1N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B2 RF1M2 RF1N2 RF1N2 RF1N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A3 RF1M3 RF1N2 RF1N2 RF1N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B3 RF1M3 RF1N3 RF1N3 RF1N3 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A4 RF1M4 RF1N3 RF1N3 RF1N3 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B4 RF1M4 RF1N4 RF1N4 RF1N4 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A5 RF1M5 RF1N4 RF1N4 RF1N4 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B5 RF1M5 RF1N5 RF1N5 RF1N5 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A6 RF1M6 RF1N5 RF1N5 RF1N5 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B6 RF1M6 RF1N6 RF1N6 RF1N6 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A7 RF1M7 RF1N6 RF1N6 RF1N6 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B7 RF1M7 RF1N7 RF1N7 RF1N7 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A8 RF1M8 RF1N7 RF1N7 RF1N7 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B8 RF1M8 RF1N8 RF1N8 RF1N8 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A9 RF1M9 RF1N8 RF1N8 RF1N8 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B9 RF1M9 RF1N9 RF1N9 RF1N9 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A10 RF1M10 RF1N9 RF1N9 RF1N9 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B10 RF1M10 RF1N10 RF1N10 RF1N10 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A11 RF1M11 RF1N10 RF1N10 RF1N10 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B11 RF1M11 RF1N11 RF1N11 RF1N11 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A12 RF1M12 RF1N11 RF1N11 RF1N11 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B12 RF1M12 RF1N12 RF1N12 RF1N12 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A13 RF1M13 RF1N12 RF1N12 RF1N12 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B13 RF1M13 RF1N13 RF1N13 RF1N13 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A14 RF1M14 RF1N13 RF1N13 RF1N13 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B14 RF1M14 RF1N14 RF1N14 RF1N14 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A15 RF1M15 RF1N14 RF1N14 RF1N14 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B15 RF1M15 RF1N15 RF1N15 RF1N15 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A16 RF1M16 RF1N15 RF1N15 RF1N15 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B16 RF1M16 RF1N16 RF1N16 RF1N16 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A17 RF1M17 RF1N16 RF1N16 RF1N16 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B17 RF1M17 RF1N17 RF1N17 RF1N17 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A18 RF1M18 RF1N17 RF1N17 RF1N17 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B18 RF1M18 RF1N18 RF1N18 RF1N18 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A19 RF1M19 RF1N18 RF1N18 RF1N18 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B19 RF1M19 RF1N19 RF1N19 RF1N19 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A20 RF1M20 RF1N19 RF1N19 RF1N19 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B20 RF1M20 OUTN OUTN OUTN sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A1 RF2M1 X2 X2 X2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRF1A1, the other side
XMRF2B1 RF2M1 RF2N1 RF2N1 RF2N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRF1B1
XMRF2A2 RF2M2 RF2N1 RF2N1 RF2N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B2 RF2M2 RF2N2 RF2N2 RF2N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A3 RF2M3 RF2N2 RF2N2 RF2N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B3 RF2M3 RF2N3 RF2N3 RF2N3 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A4 RF2M4 RF2N3 RF2N3 RF2N3 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B4 RF2M4 RF2N4 RF2N4 RF2N4 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A5 RF2M5 RF2N4 RF2N4 RF2N4 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B5 RF2M5 RF2N5 RF2N5 RF2N5 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A6 RF2M6 RF2N5 RF2N5 RF2N5 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B6 RF2M6 RF2N6 RF2N6 RF2N6 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A7 RF2M7 RF2N6 RF2N6 RF2N6 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B7 RF2M7 RF2N7 RF2N7 RF2N7 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A8 RF2M8 RF2N7 RF2N7 RF2N7 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B8 RF2M8 RF2N8 RF2N8 RF2N8 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A9 RF2M9 RF2N8 RF2N8 RF2N8 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B9 RF2M9 RF2N9 RF2N9 RF2N9 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A10 RF2M10 RF2N9 RF2N9 RF2N9 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B10 RF2M10 RF2N10 RF2N10 RF2N10 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A11 RF2M11 RF2N10 RF2N10 RF2N10 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B11 RF2M11 RF2N11 RF2N11 RF2N11 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A12 RF2M12 RF2N11 RF2N11 RF2N11 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B12 RF2M12 RF2N12 RF2N12 RF2N12 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A13 RF2M13 RF2N12 RF2N12 RF2N12 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B13 RF2M13 RF2N13 RF2N13 RF2N13 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A14 RF2M14 RF2N13 RF2N13 RF2N13 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B14 RF2M14 RF2N14 RF2N14 RF2N14 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A15 RF2M15 RF2N14 RF2N14 RF2N14 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B15 RF2M15 RF2N15 RF2N15 RF2N15 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A16 RF2M16 RF2N15 RF2N15 RF2N15 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B16 RF2M16 RF2N16 RF2N16 RF2N16 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A17 RF2M17 RF2N16 RF2N16 RF2N16 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B17 RF2M17 RF2N17 RF2N17 RF2N17 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A18 RF2M18 RF2N17 RF2N17 RF2N17 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B18 RF2M18 RF2N18 RF2N18 RF2N18 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A19 RF2M19 RF2N18 RF2N18 RF2N18 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B19 RF2M19 RF2N19 RF2N19 RF2N19 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A20 RF2M20 RF2N19 RF2N19 RF2N19 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B20 RF2M20 OUTP OUTP OUTP sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1

* wire loads
CWP1 P1 VSS 20f ; wire load estimate
CWP2 P2 VSS 20f ; wire load estimate
.ends
