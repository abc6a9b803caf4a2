* ----------------------------------------------------------------------
* vmid.cir : mid-rail reference with start-up branch
* ----------------------------------------------------------------------
.subckt vmid VDD VSS VMID ST STB

* diode-connected inverter
XMVP VMID VMID VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ; about 0.4 nA, one tenth of the budget
XMVN VMID VMID VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ; about 0.4 nA, one tenth of the budget

* start-up branch, on while ST is high
XMVSP VMID VMID SP VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 mult=40 ; forty copies of MVP, settles both CIN by 15 ms at ss, 0 C
XMVSN VMID VMID SN VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 mult=40 ; forty copies of MVN
XMVEP SP STB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ; enable, wide so the branch keeps MVP's ratio
XMVEN SN ST VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ; enable, wide so the branch keeps MVN's ratio

* wire loads
CWM VMID VSS 50f ; wire load estimate
.ends
