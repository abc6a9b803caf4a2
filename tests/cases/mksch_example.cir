* ----------------------------------------------------------------------
* mksch_example.cir : every device kind of tools/mksch.py
* ----------------------------------------------------------------------
.subckt mksch_example VDD VSS X1 X2 Y1 Y2 IREF VN VA XB

* input pair
XMP1 Y1 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=20 nf=2 ; flicker noise, WL >= 200 um2
XMP2 Y2 X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=20 nf=2 mult=2
XMN1 Y1 VB VSS B1 sky130_fd_pr__nfet_01v8_lvt L=8 W=5 nf=1 ; copy of the replica, N1 = 2.5

* bias
XMN2 VB VB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=4
XMP3 IREF VN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=1 W=2 nf=1
XMP4 VA VN VDD VDD sky130_fd_pr__pfet_01v8 L=1 w=2 NF=1

* passives
XCB1 X1 B1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 ; body coupling
XDW1 B1 VSS sky130_fd_pr__diode_pw2nd_05v5 area=120 perim=44 ; deep n-well junction
XRH1 VA XB VSS sky130_fd_pr__res_high_po_0p35 L=10 mult=1
CW1 X1 VSS 20f ; wire load estimate
.ends
