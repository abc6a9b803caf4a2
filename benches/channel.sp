* channel : midband gain and -3 dB points of the whole channel
.include spice/arlume.spice
.include benches/fixture.inc
.param gain=1 cm=0

vdd  vdd 0 {vdd}
vsp  sp body dc 0 ac {cm + 0.5*(1 - cm)}
vsn  sn body dc 0 ac {cm - 0.5*(1 - cm)}

.control
* one thread a run: ngspice starts two OpenMP threads by default, and
* CI already runs one simulation on each core
set num_threads=1
* No transient fallback for the operating point: an .op that Newton,
* gmin and source stepping cannot solve stops the run with no value.
optran 1 1 1 0 0 0
* The operating point is converged to 1 mV (vntol) and reltol 1e-3. The
* teraohm nodes (X, VA and the pseudo-resistors' inner nodes) rest on
* currents near the transistor model's numerical floor (about 1e-19 A
* against 1e-13 S at ss, 0 C), so Newton cannot settle them to the default
* microvolt. Design notes, note 7.1.
option vntol=1e-3 reltol=1e-3 itl1=500
op
.include benches/opcheck.inc

* NMOS body DC, design review R11
let body_mv = 1000*max(abs(v(xdut.xcore.b1)), abs(v(xdut.xcore.b2)))
* X against VA: RB must hold X at the pair's input against RFB's DC drop
* to the outputs at VMID (design review, case C2)
let x_va_mv = 1000*max(abs(v(xdut.x1) - v(xdut.va)), abs(v(xdut.x2) - v(xdut.va)))
if $opok = 1
  echo "body_mv = $&body_mv"
  echo "x_va_mv = $&x_va_mv"
end

ac dec 20 1u 100k
if $opok = 1
  write channel.raw v(inp) v(inn) v(outp) v(outn)
end

* share of X's common mode that reaches S, design review R8
alterparam cm=1
reset
* reset restores the netlist options: the operating point's again
option vntol=1e-3 reltol=1e-3 itl1=500
ac lin 1 10 10
let sense_k = mag(v(xdut.va) / ((v(xdut.x1) + v(xdut.x2))/2))
if $opok = 1
  echo "sense_k = $&sense_k"
end
.endc
.end
