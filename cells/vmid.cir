* ----------------------------------------------------------------------
* vmid.cir : mid-rail reference with start-up branch
* ----------------------------------------------------------------------
.subckt vmid VDD VSS VMID ST

* diode-connected inverter
XMVP VMID VMID VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ; about 0.4 nA, one tenth of the budget
XMVN VMID VMID VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ; about 0.4 nA, one tenth of the budget

* start-up branch, on while ST is high
XMVSP VMID GP SP VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 mult=40 ; forty copies of MVP, settles both CIN by 15 ms at ss, 0 C
XMVSN VMID GN SN VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 mult=40 ; forty copies of MVN
XMVEP SP STI VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 ; enable, L = 2 so that its leak moves VMID less once off
XMVEN SN ST VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=16 nf=1 ; enable, as MVEP

* branch gates, on VMID while ST is high and at the rails after it
XMGPN GP ST VMID VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 ; carries no current, only the gates' charge
XMGPP GP STI VMID VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ; carries no current, only the gates' charge
XMGNN GN ST VMID VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 ; carries no current, only the gates' charge
XMGNP GN STI VMID VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ; carries no current, only the gates' charge
XMGPU GP ST VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ; branch off in series with its enable
XMGND GN STI VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 ; branch off in series with its enable

* enable of the PMOS half, from ST
* The timer's STB rises over about 2 ms, so an enable on it leaves the
* NMOS half alone on VMID during the release and kicks VMID by 60 mV.
XMVIP STI ST VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ; switches within 20 us of ST
XMVIN STI ST VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 ; as MVIP

* wire loads
CWM VMID VSS 50f ; wire load estimate
.ends
