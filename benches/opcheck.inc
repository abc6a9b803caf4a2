* ----------------------------------------------------------------------
* opcheck.inc : operating point in regulation
* ----------------------------------------------------------------------

* A failed .op falls back to a transient one and can leave a loop at a
* rail, so every servo is checked and opok stays 0 unless all hold. An .op
* that gave no vectors at all fails the first line and leaves opseen at 0.
let opseen = 0
let opseen = 1 + 0*(v(vdd) + v(iref) + v(vmid) + v(outp) + v(outn) + v(xdut.x1) + v(xdut.x2) + v(xdut.va) + v(xdut.vt) + v(xdut.cmc) + v(xdut.xcore.vb) + v(xdut.xcore.yr))
let opvdd = v(vdd)
let opbad = 1 - opseen
let opbad = opbad + (abs(v(xdut.xcore.yr) - v(iref)) gt 0.02)
let opbad = opbad + (abs(v(xdut.xcore.vb) - v(iref)) gt 0.03)
let opbad = opbad + (abs(v(xdut.x1) - v(xdut.va)) gt 0.03)
let opbad = opbad + (abs(v(xdut.x2) - v(xdut.va)) gt 0.03)
* The pair's offset reaches the outputs about eleven times, more where the
* pseudo-resistors saturate, so a mismatch sample may hold each output far
* from VMID: the check is on the output common mode, and each output must
* stay off the rails.
let opbad = opbad + (abs((v(outp) + v(outn))/2 - v(vmid)) gt 0.03)
let opbad = opbad + (v(outp) lt 0.03) + (v(outp) gt opvdd - 0.03)
let opbad = opbad + (v(outn) lt 0.03) + (v(outn) gt opvdd - 0.03)
let opbad = opbad + (v(xdut.cmc) lt 0.02) + (v(xdut.cmc) gt opvdd - 0.02)
let opbad = opbad + (v(xdut.vt) lt 0.01) + (v(xdut.vt) gt opvdd - 0.01)
let opbad = opbad + (v(vmid) lt 0.1*opvdd) + (v(vmid) gt 0.9*opvdd)
set opok = 0
if opbad = 0
  set opok = 1
end
echo "operating point: vn $&v(iref) vb $&v(xdut.xcore.vb) yr $&v(xdut.xcore.yr) va $&v(xdut.va) x1 $&v(xdut.x1) x2 $&v(xdut.x2) vt $&v(xdut.vt) cmc $&v(xdut.cmc) vmid $&v(vmid) outp $&v(outp) outn $&v(outn)"
echo "operating point in regulation: $opok"
