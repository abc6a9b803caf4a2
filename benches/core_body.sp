* core_body : forward bias of the input stage's body junctions, core alone

xdut vdd vss x1 x2 y1 y2 iref iref va vt st stb sb sa core
vdd  vdd 0 {vdd}
vss  vss 0 0

* reference current from the SoC mirror
iref  vdd iref 5n
rref  vdd iref 2g
cref  vdd iref 1p

* stage 2 inputs on Y1 and Y2, 15 units a side, each written out: ngspice
* can drop an m= on a subcircuit instance
xload1_1 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_2 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_3 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_4 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_5 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_6 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_7 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_8 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_9 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_10 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_11 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_12 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_13 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_14 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1_15 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_1 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_2 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_3 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_4 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_5 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_6 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_7 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_8 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_9 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_10 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_11 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_12 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_13 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_14 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2_15 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The replica holds VB near VN, so VT follows VN in place of the common-mode loop.
evt  vt 0 iref 0 1

* start-up over
vst  st  0 0
vstb stb 0 {vdd}

.control
* one thread a run: ngspice starts two OpenMP threads by default, and
* CI already runs one simulation on each core
set num_threads=1
optran 1 1 1 0 0 0
* Operating point to 1 mV and reltol 1e-3: the teraohm nodes rest on
* currents near the transistor model's numerical floor (design notes 7.1).
option vntol=1e-3 reltol=1e-3 itl1=500
op

* An .op with no solution leaves no vectors, so opseen stays 0 and no
* figure is printed.
let opseen = 0
let opseen = 1 + 0*(v(xdut.b1) + v(xdut.b2) + v(xdut.br) + v(va) + v(y1) + v(y2))
echo "operating point: vn $&v(iref) va $&v(va) x1 $&v(x1) x2 $&v(x2) y1 $&v(y1) y2 $&v(y2) vb $&v(xdut.vb) yr $&v(xdut.yr)"

* VSS is each body's source and its deep n-well
let fwd_b1 = v(xdut.b1) - v(vss)
let fwd_b2 = v(xdut.b2) - v(vss)
let fwd_br = v(xdut.br) - v(vss)
echo "bodies: b1 $&fwd_b1 b2 $&fwd_b2 br $&fwd_br"
let fwd = 0
if fwd_b1 > fwd
  let fwd = fwd_b1
end
if fwd_b2 > fwd
  let fwd = fwd_b2
end
if fwd_br > fwd
  let fwd = fwd_br
end
let fwd_mv = 1000*fwd
if opseen = 1
  echo "fwd_mv = $&fwd_mv"
end
.endc
.end
