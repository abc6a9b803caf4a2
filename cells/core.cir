* ----------------------------------------------------------------------
* core.cir : body-driven input pair, replica bias and servos
* ----------------------------------------------------------------------
.subckt core VDD VSS X1 X2 Y1 Y2 IREF VN VA XB

* reference
XMND IREF VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=10 ; 10 units at 0.5 nA, IREF sink

* input pair
XMP1 Y1 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=25 ; 25 units, 12.5 nA, WL 210 um2
XMP2 Y2 X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=25 ; matches MP1
XMN1 Y1 VB VSS B1 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=25 ; 25 units, N1 = 2.5, WL 200 um2
XMN2 Y2 VB VSS B2 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=25 ; matches MN1
XCB1 X1 B1 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=5 ; body coupling, 5 units against about 0.4 pF of well
XCB2 X2 B2 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=5 ; matches CB1
XDW1 B1 VSS sky130_fd_pr__diode_pw2nd_05v5 area=260 perim=66 ; p-well to deep n-well, well of MN1
XDW2 B2 VSS sky130_fd_pr__diode_pw2nd_05v5 area=260 perim=66 ; p-well to deep n-well, well of MN2

* body pseudo-resistors
XMRB1A RB1 B1 B1 B1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; LVT pair tracks drain leakage with temperature
XMRB1B RB1 VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRB2A RB2 B2 B2 B2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRB1A
XMRB2B RB2 VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRB1B

* input bias pseudo-resistors
XMRX1A RX1 X1 X1 X1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; one LVT pair, well on its source, a twentieth of RFB
XMRX1B RX1 XB XB XB sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRX2A RX2 X2 X2 X2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1A
XMRX2B RX2 XB XB XB sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRX1B

* common-mode sense
XCS1 X1 VA sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=6 ; k = 2 CS / (2 CS + S load) >= 0.95
XCS2 X2 VA sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=6 ; matches CS1

* replica half-stage
XMPR YR VA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=10 ; MP1 / 2.5
XMNR YR VB VSS BR sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=10 ; MN1 / 2.5
XCBR VA BR sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=2 ; CB1 / 2.5
XDWR BR VSS sky130_fd_pr__diode_pw2nd_05v5 area=110 perim=44 ; p-well to deep n-well, well of MNR
XMRBRA RBR BR BR BR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRB1A
XMRBRB RBR VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; as MRB1B

* replica error amplifier
XMEA1 VB VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=3 ; 1.5 nA reference side
XMEA2 PG YR VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 mult=3 ; senses YR against VN
XMEA3 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=3 ; mirror diode
XMEA4 VB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 mult=3 ; mirror output
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=2 ; dominant pole of the replica loop

* S servo
XMSV1 SB VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ; 0.5 nA reference side
XMSV2 PS VB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ; senses VB against VN
XMSV3 PS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 ; mirror diode
XMSV4 SB PS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=1.4 nf=1 ; mirror output
XMRS1 RS VA VA VA sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; S pseudo-resistor, as MRX1A
XMRS2 RS SB SB SB sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair

* start-up timer
XCST VDD ST sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=2 ; ST follows the ramp, then falls in about 7 ms
XMST ST VN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ; about 50 pA, a tenth of an MND unit

* start-up bypasses of RB and the S pseudo-resistor
XMSX1 X1 ST XB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ; lets the outer loop drive X during start-up
XMSX2 X2 ST XB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ; matches MSX1
XMSS VA ST SB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ; lets the servo drive S during start-up

* wire loads
CWX1 X1 VSS 40f ; wire load estimate
CWX2 X2 VSS 40f ; wire load estimate
CWY1 Y1 VSS 20f ; wire load estimate
CWY2 Y2 VSS 20f ; wire load estimate
CWVA VA VSS 20f ; wire load estimate
CWVB VB VSS 30f ; wire load estimate
.ends
