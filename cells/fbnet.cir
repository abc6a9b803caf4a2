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

* feedback pseudo-resistors, typed out by tools/chain.py
XMRF1A1 RF1M1 X1 X1 X1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; 125 LVT pairs, fL under 0.7 Hz at ff, 70 C; every pair is sized as the first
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
XMRF1B20 RF1M20 RF1N20 RF1N20 RF1N20 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A21 RF1M21 RF1N20 RF1N20 RF1N20 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B21 RF1M21 RF1N21 RF1N21 RF1N21 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A22 RF1M22 RF1N21 RF1N21 RF1N21 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B22 RF1M22 RF1N22 RF1N22 RF1N22 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A23 RF1M23 RF1N22 RF1N22 RF1N22 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B23 RF1M23 RF1N23 RF1N23 RF1N23 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A24 RF1M24 RF1N23 RF1N23 RF1N23 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B24 RF1M24 RF1N24 RF1N24 RF1N24 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A25 RF1M25 RF1N24 RF1N24 RF1N24 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B25 RF1M25 RF1N25 RF1N25 RF1N25 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A26 RF1M26 RF1N25 RF1N25 RF1N25 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B26 RF1M26 RF1N26 RF1N26 RF1N26 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A27 RF1M27 RF1N26 RF1N26 RF1N26 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B27 RF1M27 RF1N27 RF1N27 RF1N27 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A28 RF1M28 RF1N27 RF1N27 RF1N27 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B28 RF1M28 RF1N28 RF1N28 RF1N28 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A29 RF1M29 RF1N28 RF1N28 RF1N28 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B29 RF1M29 RF1N29 RF1N29 RF1N29 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A30 RF1M30 RF1N29 RF1N29 RF1N29 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B30 RF1M30 RF1N30 RF1N30 RF1N30 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A31 RF1M31 RF1N30 RF1N30 RF1N30 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B31 RF1M31 RF1N31 RF1N31 RF1N31 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A32 RF1M32 RF1N31 RF1N31 RF1N31 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B32 RF1M32 RF1N32 RF1N32 RF1N32 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A33 RF1M33 RF1N32 RF1N32 RF1N32 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B33 RF1M33 RF1N33 RF1N33 RF1N33 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A34 RF1M34 RF1N33 RF1N33 RF1N33 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B34 RF1M34 RF1N34 RF1N34 RF1N34 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A35 RF1M35 RF1N34 RF1N34 RF1N34 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B35 RF1M35 RF1N35 RF1N35 RF1N35 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A36 RF1M36 RF1N35 RF1N35 RF1N35 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B36 RF1M36 RF1N36 RF1N36 RF1N36 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A37 RF1M37 RF1N36 RF1N36 RF1N36 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B37 RF1M37 RF1N37 RF1N37 RF1N37 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A38 RF1M38 RF1N37 RF1N37 RF1N37 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B38 RF1M38 RF1N38 RF1N38 RF1N38 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A39 RF1M39 RF1N38 RF1N38 RF1N38 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B39 RF1M39 RF1N39 RF1N39 RF1N39 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A40 RF1M40 RF1N39 RF1N39 RF1N39 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B40 RF1M40 RF1N40 RF1N40 RF1N40 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A41 RF1M41 RF1N40 RF1N40 RF1N40 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B41 RF1M41 RF1N41 RF1N41 RF1N41 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A42 RF1M42 RF1N41 RF1N41 RF1N41 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B42 RF1M42 RF1N42 RF1N42 RF1N42 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A43 RF1M43 RF1N42 RF1N42 RF1N42 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B43 RF1M43 RF1N43 RF1N43 RF1N43 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A44 RF1M44 RF1N43 RF1N43 RF1N43 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B44 RF1M44 RF1N44 RF1N44 RF1N44 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A45 RF1M45 RF1N44 RF1N44 RF1N44 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B45 RF1M45 RF1N45 RF1N45 RF1N45 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A46 RF1M46 RF1N45 RF1N45 RF1N45 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B46 RF1M46 RF1N46 RF1N46 RF1N46 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A47 RF1M47 RF1N46 RF1N46 RF1N46 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B47 RF1M47 RF1N47 RF1N47 RF1N47 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A48 RF1M48 RF1N47 RF1N47 RF1N47 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B48 RF1M48 RF1N48 RF1N48 RF1N48 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A49 RF1M49 RF1N48 RF1N48 RF1N48 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B49 RF1M49 RF1N49 RF1N49 RF1N49 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A50 RF1M50 RF1N49 RF1N49 RF1N49 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B50 RF1M50 RF1N50 RF1N50 RF1N50 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A51 RF1M51 RF1N50 RF1N50 RF1N50 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B51 RF1M51 RF1N51 RF1N51 RF1N51 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A52 RF1M52 RF1N51 RF1N51 RF1N51 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B52 RF1M52 RF1N52 RF1N52 RF1N52 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A53 RF1M53 RF1N52 RF1N52 RF1N52 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B53 RF1M53 RF1N53 RF1N53 RF1N53 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A54 RF1M54 RF1N53 RF1N53 RF1N53 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B54 RF1M54 RF1N54 RF1N54 RF1N54 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A55 RF1M55 RF1N54 RF1N54 RF1N54 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B55 RF1M55 RF1N55 RF1N55 RF1N55 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A56 RF1M56 RF1N55 RF1N55 RF1N55 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B56 RF1M56 RF1N56 RF1N56 RF1N56 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A57 RF1M57 RF1N56 RF1N56 RF1N56 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B57 RF1M57 RF1N57 RF1N57 RF1N57 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A58 RF1M58 RF1N57 RF1N57 RF1N57 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B58 RF1M58 RF1N58 RF1N58 RF1N58 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A59 RF1M59 RF1N58 RF1N58 RF1N58 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B59 RF1M59 RF1N59 RF1N59 RF1N59 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A60 RF1M60 RF1N59 RF1N59 RF1N59 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B60 RF1M60 RF1N60 RF1N60 RF1N60 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A61 RF1M61 RF1N60 RF1N60 RF1N60 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B61 RF1M61 RF1N61 RF1N61 RF1N61 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A62 RF1M62 RF1N61 RF1N61 RF1N61 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B62 RF1M62 RF1N62 RF1N62 RF1N62 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A63 RF1M63 RF1N62 RF1N62 RF1N62 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B63 RF1M63 RF1N63 RF1N63 RF1N63 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A64 RF1M64 RF1N63 RF1N63 RF1N63 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B64 RF1M64 RF1N64 RF1N64 RF1N64 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A65 RF1M65 RF1N64 RF1N64 RF1N64 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B65 RF1M65 RF1N65 RF1N65 RF1N65 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A66 RF1M66 RF1N65 RF1N65 RF1N65 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B66 RF1M66 RF1N66 RF1N66 RF1N66 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A67 RF1M67 RF1N66 RF1N66 RF1N66 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B67 RF1M67 RF1N67 RF1N67 RF1N67 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A68 RF1M68 RF1N67 RF1N67 RF1N67 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B68 RF1M68 RF1N68 RF1N68 RF1N68 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A69 RF1M69 RF1N68 RF1N68 RF1N68 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B69 RF1M69 RF1N69 RF1N69 RF1N69 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A70 RF1M70 RF1N69 RF1N69 RF1N69 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B70 RF1M70 RF1N70 RF1N70 RF1N70 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A71 RF1M71 RF1N70 RF1N70 RF1N70 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B71 RF1M71 RF1N71 RF1N71 RF1N71 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A72 RF1M72 RF1N71 RF1N71 RF1N71 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B72 RF1M72 RF1N72 RF1N72 RF1N72 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A73 RF1M73 RF1N72 RF1N72 RF1N72 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B73 RF1M73 RF1N73 RF1N73 RF1N73 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A74 RF1M74 RF1N73 RF1N73 RF1N73 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B74 RF1M74 RF1N74 RF1N74 RF1N74 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A75 RF1M75 RF1N74 RF1N74 RF1N74 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B75 RF1M75 RF1N75 RF1N75 RF1N75 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A76 RF1M76 RF1N75 RF1N75 RF1N75 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B76 RF1M76 RF1N76 RF1N76 RF1N76 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A77 RF1M77 RF1N76 RF1N76 RF1N76 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B77 RF1M77 RF1N77 RF1N77 RF1N77 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A78 RF1M78 RF1N77 RF1N77 RF1N77 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B78 RF1M78 RF1N78 RF1N78 RF1N78 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A79 RF1M79 RF1N78 RF1N78 RF1N78 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B79 RF1M79 RF1N79 RF1N79 RF1N79 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A80 RF1M80 RF1N79 RF1N79 RF1N79 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B80 RF1M80 RF1N80 RF1N80 RF1N80 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A81 RF1M81 RF1N80 RF1N80 RF1N80 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B81 RF1M81 RF1N81 RF1N81 RF1N81 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A82 RF1M82 RF1N81 RF1N81 RF1N81 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B82 RF1M82 RF1N82 RF1N82 RF1N82 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A83 RF1M83 RF1N82 RF1N82 RF1N82 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B83 RF1M83 RF1N83 RF1N83 RF1N83 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A84 RF1M84 RF1N83 RF1N83 RF1N83 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B84 RF1M84 RF1N84 RF1N84 RF1N84 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A85 RF1M85 RF1N84 RF1N84 RF1N84 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B85 RF1M85 RF1N85 RF1N85 RF1N85 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A86 RF1M86 RF1N85 RF1N85 RF1N85 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B86 RF1M86 RF1N86 RF1N86 RF1N86 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A87 RF1M87 RF1N86 RF1N86 RF1N86 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B87 RF1M87 RF1N87 RF1N87 RF1N87 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A88 RF1M88 RF1N87 RF1N87 RF1N87 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B88 RF1M88 RF1N88 RF1N88 RF1N88 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A89 RF1M89 RF1N88 RF1N88 RF1N88 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B89 RF1M89 RF1N89 RF1N89 RF1N89 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A90 RF1M90 RF1N89 RF1N89 RF1N89 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B90 RF1M90 RF1N90 RF1N90 RF1N90 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A91 RF1M91 RF1N90 RF1N90 RF1N90 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B91 RF1M91 RF1N91 RF1N91 RF1N91 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A92 RF1M92 RF1N91 RF1N91 RF1N91 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B92 RF1M92 RF1N92 RF1N92 RF1N92 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A93 RF1M93 RF1N92 RF1N92 RF1N92 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B93 RF1M93 RF1N93 RF1N93 RF1N93 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A94 RF1M94 RF1N93 RF1N93 RF1N93 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B94 RF1M94 RF1N94 RF1N94 RF1N94 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A95 RF1M95 RF1N94 RF1N94 RF1N94 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B95 RF1M95 RF1N95 RF1N95 RF1N95 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A96 RF1M96 RF1N95 RF1N95 RF1N95 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B96 RF1M96 RF1N96 RF1N96 RF1N96 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A97 RF1M97 RF1N96 RF1N96 RF1N96 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B97 RF1M97 RF1N97 RF1N97 RF1N97 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A98 RF1M98 RF1N97 RF1N97 RF1N97 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B98 RF1M98 RF1N98 RF1N98 RF1N98 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A99 RF1M99 RF1N98 RF1N98 RF1N98 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B99 RF1M99 RF1N99 RF1N99 RF1N99 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A100 RF1M100 RF1N99 RF1N99 RF1N99 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B100 RF1M100 RF1N100 RF1N100 RF1N100 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A101 RF1M101 RF1N100 RF1N100 RF1N100 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B101 RF1M101 RF1N101 RF1N101 RF1N101 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A102 RF1M102 RF1N101 RF1N101 RF1N101 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B102 RF1M102 RF1N102 RF1N102 RF1N102 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A103 RF1M103 RF1N102 RF1N102 RF1N102 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B103 RF1M103 RF1N103 RF1N103 RF1N103 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A104 RF1M104 RF1N103 RF1N103 RF1N103 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B104 RF1M104 RF1N104 RF1N104 RF1N104 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A105 RF1M105 RF1N104 RF1N104 RF1N104 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B105 RF1M105 RF1N105 RF1N105 RF1N105 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A106 RF1M106 RF1N105 RF1N105 RF1N105 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B106 RF1M106 RF1N106 RF1N106 RF1N106 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A107 RF1M107 RF1N106 RF1N106 RF1N106 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B107 RF1M107 RF1N107 RF1N107 RF1N107 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A108 RF1M108 RF1N107 RF1N107 RF1N107 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B108 RF1M108 RF1N108 RF1N108 RF1N108 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A109 RF1M109 RF1N108 RF1N108 RF1N108 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B109 RF1M109 RF1N109 RF1N109 RF1N109 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A110 RF1M110 RF1N109 RF1N109 RF1N109 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B110 RF1M110 RF1N110 RF1N110 RF1N110 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A111 RF1M111 RF1N110 RF1N110 RF1N110 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B111 RF1M111 RF1N111 RF1N111 RF1N111 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A112 RF1M112 RF1N111 RF1N111 RF1N111 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B112 RF1M112 RF1N112 RF1N112 RF1N112 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A113 RF1M113 RF1N112 RF1N112 RF1N112 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B113 RF1M113 RF1N113 RF1N113 RF1N113 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A114 RF1M114 RF1N113 RF1N113 RF1N113 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B114 RF1M114 RF1N114 RF1N114 RF1N114 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A115 RF1M115 RF1N114 RF1N114 RF1N114 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B115 RF1M115 RF1N115 RF1N115 RF1N115 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A116 RF1M116 RF1N115 RF1N115 RF1N115 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B116 RF1M116 RF1N116 RF1N116 RF1N116 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A117 RF1M117 RF1N116 RF1N116 RF1N116 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B117 RF1M117 RF1N117 RF1N117 RF1N117 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A118 RF1M118 RF1N117 RF1N117 RF1N117 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B118 RF1M118 RF1N118 RF1N118 RF1N118 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A119 RF1M119 RF1N118 RF1N118 RF1N118 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B119 RF1M119 RF1N119 RF1N119 RF1N119 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A120 RF1M120 RF1N119 RF1N119 RF1N119 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B120 RF1M120 RF1N120 RF1N120 RF1N120 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A121 RF1M121 RF1N120 RF1N120 RF1N120 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B121 RF1M121 RF1N121 RF1N121 RF1N121 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A122 RF1M122 RF1N121 RF1N121 RF1N121 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B122 RF1M122 RF1N122 RF1N122 RF1N122 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A123 RF1M123 RF1N122 RF1N122 RF1N122 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B123 RF1M123 RF1N123 RF1N123 RF1N123 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A124 RF1M124 RF1N123 RF1N123 RF1N123 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B124 RF1M124 RF1N124 RF1N124 RF1N124 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1A125 RF1M125 RF1N124 RF1N124 RF1N124 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF1B125 RF1M125 OUTN OUTN OUTN sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A1 RF2M1 X2 X2 X2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRF1A1, the other side
XMRF2B1 RF2M1 RF2N1 RF2N1 RF2N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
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
XMRF2B20 RF2M20 RF2N20 RF2N20 RF2N20 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A21 RF2M21 RF2N20 RF2N20 RF2N20 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B21 RF2M21 RF2N21 RF2N21 RF2N21 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A22 RF2M22 RF2N21 RF2N21 RF2N21 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B22 RF2M22 RF2N22 RF2N22 RF2N22 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A23 RF2M23 RF2N22 RF2N22 RF2N22 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B23 RF2M23 RF2N23 RF2N23 RF2N23 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A24 RF2M24 RF2N23 RF2N23 RF2N23 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B24 RF2M24 RF2N24 RF2N24 RF2N24 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A25 RF2M25 RF2N24 RF2N24 RF2N24 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B25 RF2M25 RF2N25 RF2N25 RF2N25 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A26 RF2M26 RF2N25 RF2N25 RF2N25 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B26 RF2M26 RF2N26 RF2N26 RF2N26 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A27 RF2M27 RF2N26 RF2N26 RF2N26 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B27 RF2M27 RF2N27 RF2N27 RF2N27 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A28 RF2M28 RF2N27 RF2N27 RF2N27 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B28 RF2M28 RF2N28 RF2N28 RF2N28 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A29 RF2M29 RF2N28 RF2N28 RF2N28 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B29 RF2M29 RF2N29 RF2N29 RF2N29 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A30 RF2M30 RF2N29 RF2N29 RF2N29 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B30 RF2M30 RF2N30 RF2N30 RF2N30 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A31 RF2M31 RF2N30 RF2N30 RF2N30 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B31 RF2M31 RF2N31 RF2N31 RF2N31 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A32 RF2M32 RF2N31 RF2N31 RF2N31 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B32 RF2M32 RF2N32 RF2N32 RF2N32 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A33 RF2M33 RF2N32 RF2N32 RF2N32 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B33 RF2M33 RF2N33 RF2N33 RF2N33 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A34 RF2M34 RF2N33 RF2N33 RF2N33 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B34 RF2M34 RF2N34 RF2N34 RF2N34 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A35 RF2M35 RF2N34 RF2N34 RF2N34 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B35 RF2M35 RF2N35 RF2N35 RF2N35 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A36 RF2M36 RF2N35 RF2N35 RF2N35 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B36 RF2M36 RF2N36 RF2N36 RF2N36 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A37 RF2M37 RF2N36 RF2N36 RF2N36 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B37 RF2M37 RF2N37 RF2N37 RF2N37 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A38 RF2M38 RF2N37 RF2N37 RF2N37 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B38 RF2M38 RF2N38 RF2N38 RF2N38 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A39 RF2M39 RF2N38 RF2N38 RF2N38 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B39 RF2M39 RF2N39 RF2N39 RF2N39 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A40 RF2M40 RF2N39 RF2N39 RF2N39 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B40 RF2M40 RF2N40 RF2N40 RF2N40 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A41 RF2M41 RF2N40 RF2N40 RF2N40 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B41 RF2M41 RF2N41 RF2N41 RF2N41 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A42 RF2M42 RF2N41 RF2N41 RF2N41 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B42 RF2M42 RF2N42 RF2N42 RF2N42 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A43 RF2M43 RF2N42 RF2N42 RF2N42 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B43 RF2M43 RF2N43 RF2N43 RF2N43 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A44 RF2M44 RF2N43 RF2N43 RF2N43 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B44 RF2M44 RF2N44 RF2N44 RF2N44 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A45 RF2M45 RF2N44 RF2N44 RF2N44 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B45 RF2M45 RF2N45 RF2N45 RF2N45 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A46 RF2M46 RF2N45 RF2N45 RF2N45 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B46 RF2M46 RF2N46 RF2N46 RF2N46 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A47 RF2M47 RF2N46 RF2N46 RF2N46 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B47 RF2M47 RF2N47 RF2N47 RF2N47 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A48 RF2M48 RF2N47 RF2N47 RF2N47 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B48 RF2M48 RF2N48 RF2N48 RF2N48 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A49 RF2M49 RF2N48 RF2N48 RF2N48 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B49 RF2M49 RF2N49 RF2N49 RF2N49 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A50 RF2M50 RF2N49 RF2N49 RF2N49 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B50 RF2M50 RF2N50 RF2N50 RF2N50 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A51 RF2M51 RF2N50 RF2N50 RF2N50 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B51 RF2M51 RF2N51 RF2N51 RF2N51 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A52 RF2M52 RF2N51 RF2N51 RF2N51 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B52 RF2M52 RF2N52 RF2N52 RF2N52 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A53 RF2M53 RF2N52 RF2N52 RF2N52 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B53 RF2M53 RF2N53 RF2N53 RF2N53 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A54 RF2M54 RF2N53 RF2N53 RF2N53 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B54 RF2M54 RF2N54 RF2N54 RF2N54 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A55 RF2M55 RF2N54 RF2N54 RF2N54 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B55 RF2M55 RF2N55 RF2N55 RF2N55 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A56 RF2M56 RF2N55 RF2N55 RF2N55 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B56 RF2M56 RF2N56 RF2N56 RF2N56 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A57 RF2M57 RF2N56 RF2N56 RF2N56 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B57 RF2M57 RF2N57 RF2N57 RF2N57 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A58 RF2M58 RF2N57 RF2N57 RF2N57 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B58 RF2M58 RF2N58 RF2N58 RF2N58 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A59 RF2M59 RF2N58 RF2N58 RF2N58 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B59 RF2M59 RF2N59 RF2N59 RF2N59 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A60 RF2M60 RF2N59 RF2N59 RF2N59 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B60 RF2M60 RF2N60 RF2N60 RF2N60 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A61 RF2M61 RF2N60 RF2N60 RF2N60 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B61 RF2M61 RF2N61 RF2N61 RF2N61 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A62 RF2M62 RF2N61 RF2N61 RF2N61 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B62 RF2M62 RF2N62 RF2N62 RF2N62 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A63 RF2M63 RF2N62 RF2N62 RF2N62 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B63 RF2M63 RF2N63 RF2N63 RF2N63 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A64 RF2M64 RF2N63 RF2N63 RF2N63 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B64 RF2M64 RF2N64 RF2N64 RF2N64 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A65 RF2M65 RF2N64 RF2N64 RF2N64 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B65 RF2M65 RF2N65 RF2N65 RF2N65 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A66 RF2M66 RF2N65 RF2N65 RF2N65 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B66 RF2M66 RF2N66 RF2N66 RF2N66 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A67 RF2M67 RF2N66 RF2N66 RF2N66 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B67 RF2M67 RF2N67 RF2N67 RF2N67 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A68 RF2M68 RF2N67 RF2N67 RF2N67 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B68 RF2M68 RF2N68 RF2N68 RF2N68 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A69 RF2M69 RF2N68 RF2N68 RF2N68 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B69 RF2M69 RF2N69 RF2N69 RF2N69 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A70 RF2M70 RF2N69 RF2N69 RF2N69 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B70 RF2M70 RF2N70 RF2N70 RF2N70 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A71 RF2M71 RF2N70 RF2N70 RF2N70 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B71 RF2M71 RF2N71 RF2N71 RF2N71 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A72 RF2M72 RF2N71 RF2N71 RF2N71 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B72 RF2M72 RF2N72 RF2N72 RF2N72 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A73 RF2M73 RF2N72 RF2N72 RF2N72 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B73 RF2M73 RF2N73 RF2N73 RF2N73 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A74 RF2M74 RF2N73 RF2N73 RF2N73 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B74 RF2M74 RF2N74 RF2N74 RF2N74 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A75 RF2M75 RF2N74 RF2N74 RF2N74 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B75 RF2M75 RF2N75 RF2N75 RF2N75 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A76 RF2M76 RF2N75 RF2N75 RF2N75 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B76 RF2M76 RF2N76 RF2N76 RF2N76 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A77 RF2M77 RF2N76 RF2N76 RF2N76 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B77 RF2M77 RF2N77 RF2N77 RF2N77 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A78 RF2M78 RF2N77 RF2N77 RF2N77 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B78 RF2M78 RF2N78 RF2N78 RF2N78 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A79 RF2M79 RF2N78 RF2N78 RF2N78 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B79 RF2M79 RF2N79 RF2N79 RF2N79 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A80 RF2M80 RF2N79 RF2N79 RF2N79 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B80 RF2M80 RF2N80 RF2N80 RF2N80 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A81 RF2M81 RF2N80 RF2N80 RF2N80 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B81 RF2M81 RF2N81 RF2N81 RF2N81 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A82 RF2M82 RF2N81 RF2N81 RF2N81 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B82 RF2M82 RF2N82 RF2N82 RF2N82 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A83 RF2M83 RF2N82 RF2N82 RF2N82 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B83 RF2M83 RF2N83 RF2N83 RF2N83 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A84 RF2M84 RF2N83 RF2N83 RF2N83 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B84 RF2M84 RF2N84 RF2N84 RF2N84 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A85 RF2M85 RF2N84 RF2N84 RF2N84 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B85 RF2M85 RF2N85 RF2N85 RF2N85 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A86 RF2M86 RF2N85 RF2N85 RF2N85 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B86 RF2M86 RF2N86 RF2N86 RF2N86 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A87 RF2M87 RF2N86 RF2N86 RF2N86 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B87 RF2M87 RF2N87 RF2N87 RF2N87 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A88 RF2M88 RF2N87 RF2N87 RF2N87 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B88 RF2M88 RF2N88 RF2N88 RF2N88 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A89 RF2M89 RF2N88 RF2N88 RF2N88 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B89 RF2M89 RF2N89 RF2N89 RF2N89 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A90 RF2M90 RF2N89 RF2N89 RF2N89 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B90 RF2M90 RF2N90 RF2N90 RF2N90 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A91 RF2M91 RF2N90 RF2N90 RF2N90 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B91 RF2M91 RF2N91 RF2N91 RF2N91 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A92 RF2M92 RF2N91 RF2N91 RF2N91 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B92 RF2M92 RF2N92 RF2N92 RF2N92 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A93 RF2M93 RF2N92 RF2N92 RF2N92 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B93 RF2M93 RF2N93 RF2N93 RF2N93 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A94 RF2M94 RF2N93 RF2N93 RF2N93 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B94 RF2M94 RF2N94 RF2N94 RF2N94 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A95 RF2M95 RF2N94 RF2N94 RF2N94 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B95 RF2M95 RF2N95 RF2N95 RF2N95 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A96 RF2M96 RF2N95 RF2N95 RF2N95 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B96 RF2M96 RF2N96 RF2N96 RF2N96 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A97 RF2M97 RF2N96 RF2N96 RF2N96 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B97 RF2M97 RF2N97 RF2N97 RF2N97 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A98 RF2M98 RF2N97 RF2N97 RF2N97 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B98 RF2M98 RF2N98 RF2N98 RF2N98 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A99 RF2M99 RF2N98 RF2N98 RF2N98 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B99 RF2M99 RF2N99 RF2N99 RF2N99 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A100 RF2M100 RF2N99 RF2N99 RF2N99 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B100 RF2M100 RF2N100 RF2N100 RF2N100 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A101 RF2M101 RF2N100 RF2N100 RF2N100 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B101 RF2M101 RF2N101 RF2N101 RF2N101 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A102 RF2M102 RF2N101 RF2N101 RF2N101 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B102 RF2M102 RF2N102 RF2N102 RF2N102 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A103 RF2M103 RF2N102 RF2N102 RF2N102 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B103 RF2M103 RF2N103 RF2N103 RF2N103 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A104 RF2M104 RF2N103 RF2N103 RF2N103 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B104 RF2M104 RF2N104 RF2N104 RF2N104 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A105 RF2M105 RF2N104 RF2N104 RF2N104 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B105 RF2M105 RF2N105 RF2N105 RF2N105 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A106 RF2M106 RF2N105 RF2N105 RF2N105 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B106 RF2M106 RF2N106 RF2N106 RF2N106 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A107 RF2M107 RF2N106 RF2N106 RF2N106 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B107 RF2M107 RF2N107 RF2N107 RF2N107 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A108 RF2M108 RF2N107 RF2N107 RF2N107 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B108 RF2M108 RF2N108 RF2N108 RF2N108 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A109 RF2M109 RF2N108 RF2N108 RF2N108 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B109 RF2M109 RF2N109 RF2N109 RF2N109 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A110 RF2M110 RF2N109 RF2N109 RF2N109 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B110 RF2M110 RF2N110 RF2N110 RF2N110 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A111 RF2M111 RF2N110 RF2N110 RF2N110 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B111 RF2M111 RF2N111 RF2N111 RF2N111 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A112 RF2M112 RF2N111 RF2N111 RF2N111 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B112 RF2M112 RF2N112 RF2N112 RF2N112 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A113 RF2M113 RF2N112 RF2N112 RF2N112 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B113 RF2M113 RF2N113 RF2N113 RF2N113 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A114 RF2M114 RF2N113 RF2N113 RF2N113 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B114 RF2M114 RF2N114 RF2N114 RF2N114 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A115 RF2M115 RF2N114 RF2N114 RF2N114 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B115 RF2M115 RF2N115 RF2N115 RF2N115 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A116 RF2M116 RF2N115 RF2N115 RF2N115 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B116 RF2M116 RF2N116 RF2N116 RF2N116 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A117 RF2M117 RF2N116 RF2N116 RF2N116 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B117 RF2M117 RF2N117 RF2N117 RF2N117 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A118 RF2M118 RF2N117 RF2N117 RF2N117 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B118 RF2M118 RF2N118 RF2N118 RF2N118 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A119 RF2M119 RF2N118 RF2N118 RF2N118 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B119 RF2M119 RF2N119 RF2N119 RF2N119 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A120 RF2M120 RF2N119 RF2N119 RF2N119 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B120 RF2M120 RF2N120 RF2N120 RF2N120 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A121 RF2M121 RF2N120 RF2N120 RF2N120 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B121 RF2M121 RF2N121 RF2N121 RF2N121 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A122 RF2M122 RF2N121 RF2N121 RF2N121 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B122 RF2M122 RF2N122 RF2N122 RF2N122 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A123 RF2M123 RF2N122 RF2N122 RF2N122 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B123 RF2M123 RF2N123 RF2N123 RF2N123 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A124 RF2M124 RF2N123 RF2N123 RF2N123 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B124 RF2M124 RF2N124 RF2N124 RF2N124 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2A125 RF2M125 RF2N124 RF2N124 RF2N124 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRF2B125 RF2M125 OUTP OUTP OUTP sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1

* wire loads
CWP1 P1 VSS 20f ; wire load estimate
CWP2 P2 VSS 20f ; wire load estimate
.ends
