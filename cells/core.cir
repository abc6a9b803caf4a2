* ----------------------------------------------------------------------
* core.cir : body-driven input pair, replica bias and servo
* ----------------------------------------------------------------------
.subckt core VDD VSS X1 X2 Y1 Y2 IREF VN VA VT ST STB SB

* reference
XMND IREF VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=10 ; 10 units at 0.5 nA, IREF sink

* input pair
XMP1 Y1 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=25 ; 25 units, 12.5 nA, WL 210 um2
XMP2 Y2 X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=25 ; matches MP1
XMN1M Y1 VB VSS B1 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=5 ; main part, copies the replica and its rail feed-forward
XMN1T Y1 VT VSS B1 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=20 ; trim part, four fifths, holds stage 1's common mode through VT
XMN2M Y2 VB VSS B2 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=5 ; matches MN1M
XMN2T Y2 VT VSS B2 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=20 ; matches MN1T
XCB1 X1 B1 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=5 ; body coupling, 5 units against about 0.4 pF of well
XCB2 X2 B2 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=5 ; matches CB1
* Magic extracts a p-well's junction with its deep n-well as capacitance only, so each
* p-well also holds a drawn pw2nd diode to VSS with the junction's size.
XDW1 B1 VSS sky130_fd_pr__diode_pw2nd_05v5 area=260 perim=66 ; drawn 20 x 13 in MN1's p-well, keeps B1 at VSS
XDW2 B2 VSS sky130_fd_pr__diode_pw2nd_05v5 area=260 perim=66 ; matches XDW1

* body pseudo-resistors
XMRB1A RB1 B1 B1 B1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; LVT pair tracks drain leakage with temperature
XMRB1B RB1 VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRB2A RB2 B2 B2 B2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRB1A
XMRB2B RB2 VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRB1B

* RB, X to VA, 12 LVT pairs a side
XMRX1A1 RX1M1 X1 X1 X1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; a tenth of RFB's 123 pairs: the pair's offset reaches the outputs about 11 times
XMRX1B1 RX1M1 RX1N1 RX1N1 RX1N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRX1A2 RX1M2 RX1N1 RX1N1 RX1N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1B2 RX1M2 RX1N2 RX1N2 RX1N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1A3 RX1M3 RX1N2 RX1N2 RX1N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1B3 RX1M3 RX1N3 RX1N3 RX1N3 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1A4 RX1M4 RX1N3 RX1N3 RX1N3 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1B4 RX1M4 RX1N4 RX1N4 RX1N4 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1A5 RX1M5 RX1N4 RX1N4 RX1N4 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1B5 RX1M5 RX1N5 RX1N5 RX1N5 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1A6 RX1M6 RX1N5 RX1N5 RX1N5 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1B6 RX1M6 RX1N6 RX1N6 RX1N6 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1A7 RX1M7 RX1N6 RX1N6 RX1N6 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1B7 RX1M7 RX1N7 RX1N7 RX1N7 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1A8 RX1M8 RX1N7 RX1N7 RX1N7 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1B8 RX1M8 RX1N8 RX1N8 RX1N8 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1A9 RX1M9 RX1N8 RX1N8 RX1N8 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1B9 RX1M9 RX1N9 RX1N9 RX1N9 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1A10 RX1M10 RX1N9 RX1N9 RX1N9 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1B10 RX1M10 RX1N10 RX1N10 RX1N10 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1A11 RX1M11 RX1N10 RX1N10 RX1N10 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1B11 RX1M11 RX1N11 RX1N11 RX1N11 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1A12 RX1M12 RX1N11 RX1N11 RX1N11 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX1B12 RX1M12 VA VA VA sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRX1A1
XMRX2A1 RX2M1 X2 X2 X2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A1
XMRX2B1 RX2M1 RX2N1 RX2N1 RX2N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B1
XMRX2A2 RX2M2 RX2N1 RX2N1 RX2N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A2
XMRX2B2 RX2M2 RX2N2 RX2N2 RX2N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B2
XMRX2A3 RX2M3 RX2N2 RX2N2 RX2N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A3
XMRX2B3 RX2M3 RX2N3 RX2N3 RX2N3 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B3
XMRX2A4 RX2M4 RX2N3 RX2N3 RX2N3 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A4
XMRX2B4 RX2M4 RX2N4 RX2N4 RX2N4 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B4
XMRX2A5 RX2M5 RX2N4 RX2N4 RX2N4 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A5
XMRX2B5 RX2M5 RX2N5 RX2N5 RX2N5 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B5
XMRX2A6 RX2M6 RX2N5 RX2N5 RX2N5 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A6
XMRX2B6 RX2M6 RX2N6 RX2N6 RX2N6 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B6
XMRX2A7 RX2M7 RX2N6 RX2N6 RX2N6 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A7
XMRX2B7 RX2M7 RX2N7 RX2N7 RX2N7 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B7
XMRX2A8 RX2M8 RX2N7 RX2N7 RX2N7 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A8
XMRX2B8 RX2M8 RX2N8 RX2N8 RX2N8 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B8
XMRX2A9 RX2M9 RX2N8 RX2N8 RX2N8 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A9
XMRX2B9 RX2M9 RX2N9 RX2N9 RX2N9 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B9
XMRX2A10 RX2M10 RX2N9 RX2N9 RX2N9 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A10
XMRX2B10 RX2M10 RX2N10 RX2N10 RX2N10 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B10
XMRX2A11 RX2M11 RX2N10 RX2N10 RX2N10 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A11
XMRX2B11 RX2M11 RX2N11 RX2N11 RX2N11 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B11
XMRX2A12 RX2M12 RX2N11 RX2N11 RX2N11 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A12
XMRX2B12 RX2M12 VA VA VA sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B12

* common-mode sense
XCS1 X1 VA sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=6 ; VA follows X's common mode, replica sees the electrodes
XCS2 X2 VA sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=6 ; matches CS1

* replica half-stage
XMPR YR VA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=10 ; MP1 / 2.5
XMNRM YR VB VSS BR sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=5 ; main part, MN1M / 2.4
XMNRT YR VB VSS BR sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=5 ; trim part stays on VB
XCBR VA BR sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=2 ; CB1 / 2.5
XDWR BR VSS sky130_fd_pr__diode_pw2nd_05v5 area=110 perim=44 ; drawn 14.3 x 7.7 in MNR's p-well
XMRBRA RBR BR BR BR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRB1A
XMRBRB RBR VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRB1B

* replica error amplifier
XMEA1 VB VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ; about 50 pA, replica loop a decade under the CMFB loop
XMEA2 PG YR VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ; senses YR against VN
XMEA3 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; mirror diode
XMEA4 VB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; mirror output
XCVB VDD VB sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=50 ; rail feed-forward, 25 times VB's other load
XCVT VT VB sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=2 ; VT follows VB above the outer loop
XCY1 VT Y1 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=2 ; stage 1's common mode drives VT above the outer loop, local feedback
XCY2 VT Y2 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=2 ; matches CY1

* VA servo
XMSV1 SB VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=3 ; cancels MSV4 when VB equals VN
XMSV2 PS VB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=3 ; senses VB against VN, gain about 3 over MSD
XMSV3 PS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=3 ; mirror diode
XMSV4 SB PS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=3 ; mirror output
XMSD SB SB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 ; one MPR unit at 0.5 nA puts SB at the replica's VA
XMSV5 SB VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ; 0.5 nA through MSD

* servo pseudo-resistor, two LVT pairs
XMRS1A RS1 SB SB SB sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; servo crossover under 10 Hz at ff, 70 C
XMRS1B RS1 RS2 RS2 RS2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRS1A
XMRS2A RS3 RS2 RS2 RS2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRS1A
XMRS2B RS3 VA VA VA sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRS1A

* start-up timer
XCST VDD STR sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=6 ; STR follows the ramp, then falls to mid-rail in about 14 ms
XMST STR VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ; about 50 pA, a tenth of an MND unit
XMIP STB STR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ; long, limits the crowbar while STR falls
XMIN STB STR VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 ; long, limits the crowbar while STR falls
XMBP ST STB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ; buffer, full swing on the bypass gates
XMBN ST STB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ; buffer, full swing on the bypass gates

* start-up bypasses of RB and the servo pseudo-resistor
XMSX1N X1 ST VA VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ; settles X in about 3 ms at ss, where X is near VSS
XMSX1P X1 STB SX1 X1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; conducts near VDD, at ff; stacked so it stays off there
XMSX1Q SX1 STB VA X1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second of the stack
XMSX2N X2 ST VA VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ; matches MSX1N
XMSX2P X2 STB SX2 X2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MSX1P
XMSX2Q SX2 STB VA X2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MSX1Q
XMSSN VA ST SB VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ; lets the servo set VA during start-up, as MSX1N
XMSSP VA STB SB VA sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; conducts near VDD, at ff

* start-up bypass of VB, which the ramp lifts through its feed-forward capacitor
XMSBN VB ST VN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ; VB starts at VN, its operating point
XMSBP VB STB VN VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ; as MSBN, VN is far from both rails


.ends
