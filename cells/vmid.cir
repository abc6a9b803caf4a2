* ----------------------------------------------------------------------
* vmid.cir : mid-rail reference
* ----------------------------------------------------------------------
.subckt vmid VDD VSS VMID

* diode-connected inverter
XMVP VMID VMID VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ; about 0.4 nA, one tenth of the budget
XMVN VMID VMID VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ; about 0.4 nA, one tenth of the budget

* wire loads
CWM VMID VSS 50f ; wire load estimate
.ends
