* op check
.include spice/arlume.spice
.param gain=1
vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss inp inn outp outn g iref vmid arlume
vg g 0 {gain*vdd}
iref vdd iref 5n
rref vdd iref 2g
vinp inp vmid 0
vinn inn vmid 0
.control
op
print v(vmid) v(iref) v(outp) v(outn) v(xdut.x1) v(xdut.x2) v(xdut.y1) v(xdut.y2) v(xdut.va) v(xdut.xb) v(xdut.cmc) v(xdut.xcore.vb) v(xdut.xcore.yr) v(xdut.xcore.sb) v(xdut.xcore.b1) v(xdut.xcmfb.cm)
print i(vdd)
.endc
.end
