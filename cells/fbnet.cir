* ----------------------------------------------------------------------
* fbnet.cir : input, feedback and gain-bank capacitors, T-switches
* ----------------------------------------------------------------------
.subckt fbnet VDD VSS INP INN X1 X2 OUTP OUTN GAIN VMID VR

* input capacitors
XCIN1 X1 INP sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=40 ; 40 units, 32 dB against CF1
XCIN2 X2 INN sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=40 ; matches CIN1

* feedback capacitors, crossed
XCF1 X1 OUTN sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 ; 1 unit
XCF2 X2 OUTP sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 ; matches CF1

* gain bank
XCK1 X1 P1 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=3 ; 3 units, 20 dB with CF1
XCK2 X2 P2 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=3 ; matches CK1

* T-switch, series devices
* Each series NMOS is a dynamic-threshold device, its p-well on GB in its
* own deep n-well on VDD. A transmission gate at the output common mode has
* too little drive at ss and its PMOS leaks at ff, 70 C.
* When on, the p-well forward-biases the drain and source junctions by VDD
* less VMID. At ff, 70 C that puts 0.5 nA and 13 nS on each of the output
* and the plate, and the 20 dB range loses 0.3 dB of gain there.
XMTN1 P1 GB OUTN GB sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ; 2 MOhm at ss, bank corner 52 kHz
XMTN2 P2 GB OUTP GB sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ; matches MTN1

* T-switch, shunts
XMSN1 P1 GAIN VMID VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ; with MSP1 0.5 MOhm at ff, against 8 TOhm in the off series NMOS
XMSP1 P1 GB VMID VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ; small to keep its leak low in the 20 dB range
XMSN2 P2 GAIN VMID VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ; matches MSN1
XMSP2 P2 GB VMID VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ; matches MSP1

* GAIN inverter
XMGP GB GAIN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ; LVT to hold GB against the p-wells' junctions at ss
XMGN GB GAIN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ; static pin, standard Vt for low leakage

* feedback pseudo-resistor tees, typed out by tools/chain.py
XMRFA1A1 RFA1M1 X1 X1 X1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; tee of 123 pairs' worth, fL under 0.7 Hz at ff, 70 C; every pair as the first
XMRFA1B1 RFA1M1 RFA1N1 RFA1N1 RFA1N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRFA1A2 RFA1M2 RFA1N1 RFA1N1 RFA1N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFA1B2 RFA1M2 RFA1N2 RFA1N2 RFA1N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFA1A3 RFA1M3 RFA1N2 RFA1N2 RFA1N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFA1B3 RFA1M3 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFB1A1 RFB1M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second arm, as A
XMRFB1B1 RFB1M1 RFB1N1 RFB1N1 RFB1N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRFB1A2 RFB1M2 RFB1N1 RFB1N1 RFB1N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFB1B2 RFB1M2 RFB1N2 RFB1N2 RFB1N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFB1A3 RFB1M3 RFB1N2 RFB1N2 RFB1N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFB1B3 RFB1M3 OUTN OUTN OUTN sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P1A1 RFC1P1M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; shunt to VR, thirteen pairs side by side set the tee's gain
XMRFC1P1B1 RFC1P1M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRFC1P2A1 RFC1P2M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P2B1 RFC1P2M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P3A1 RFC1P3M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P3B1 RFC1P3M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P4A1 RFC1P4M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P4B1 RFC1P4M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P5A1 RFC1P5M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P5B1 RFC1P5M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P6A1 RFC1P6M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P6B1 RFC1P6M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P7A1 RFC1P7M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P7B1 RFC1P7M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P8A1 RFC1P8M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P8B1 RFC1P8M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P9A1 RFC1P9M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P9B1 RFC1P9M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P10A1 RFC1P10M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P10B1 RFC1P10M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P11A1 RFC1P11M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P11B1 RFC1P11M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P12A1 RFC1P12M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P12B1 RFC1P12M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P13A1 RFC1P13M1 T1 T1 T1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC1P13B1 RFC1P13M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFA2A1 RFA2M1 X2 X2 X2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRFA1A1, the other side
XMRFA2B1 RFA2M1 RFA2N1 RFA2N1 RFA2N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRFA2A2 RFA2M2 RFA2N1 RFA2N1 RFA2N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFA2B2 RFA2M2 RFA2N2 RFA2N2 RFA2N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFA2A3 RFA2M3 RFA2N2 RFA2N2 RFA2N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFA2B3 RFA2M3 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFB2A1 RFB2M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRFB1A1, the other side
XMRFB2B1 RFB2M1 RFB2N1 RFB2N1 RFB2N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRFB2A2 RFB2M2 RFB2N1 RFB2N1 RFB2N1 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFB2B2 RFB2M2 RFB2N2 RFB2N2 RFB2N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFB2A3 RFB2M3 RFB2N2 RFB2N2 RFB2N2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFB2B3 RFB2M3 OUTP OUTP OUTP sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P1A1 RFC2P1M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; matches MRFC1A1, the other side
XMRFC2P1B1 RFC2P1M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ; second half of the pair
XMRFC2P2A1 RFC2P2M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P2B1 RFC2P2M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P3A1 RFC2P3M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P3B1 RFC2P3M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P4A1 RFC2P4M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P4B1 RFC2P4M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P5A1 RFC2P5M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P5B1 RFC2P5M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P6A1 RFC2P6M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P6B1 RFC2P6M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P7A1 RFC2P7M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P7B1 RFC2P7M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P8A1 RFC2P8M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P8B1 RFC2P8M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P9A1 RFC2P9M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P9B1 RFC2P9M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P10A1 RFC2P10M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P10B1 RFC2P10M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P11A1 RFC2P11M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P11B1 RFC2P11M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P12A1 RFC2P12M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P12B1 RFC2P12M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P13A1 RFC2P13M1 T2 T2 T2 sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XMRFC2P13B1 RFC2P13M1 VR VR VR sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1

* wire loads
CWP1 P1 VSS 20f ; wire load estimate
CWP2 P2 VSS 20f ; wire load estimate
.ends
