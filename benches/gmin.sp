* gmin : sensitivity of the operating point and lower corner to gmin
.include spice/arlume.spice
.include benches/fixture.inc
.param gain=1

vdd  vdd 0 {vdd}
vsp  sp body dc 0 ac  0.5
vsn  sn body dc 0 ac -0.5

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
* the configured gmin
op
.include benches/opcheck.inc
let x_a  = (v(xdut.x1) + v(xdut.x2))/2
let s_a  = v(xdut.va)
let b_a  = (v(xdut.xcore.b1) + v(xdut.xcore.b2))/2
let vb_a = v(xdut.xcore.vb)
set opbase = "$curplot"
* from 1 uHz: at ss, 0 C the lower corner is near 20 uHz
ac dec 20 1e-6 100
let g = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac g10_a find g at=10
let edge = g10_a - 3
meas ac fl_a when g=edge rise=1
set acbase = "$curplot"

* ten times lower
option gmin=1e-17
op
let x_b  = (v(xdut.x1) + v(xdut.x2))/2
let s_b  = v(xdut.va)
let b_b  = (v(xdut.xcore.b1) + v(xdut.xcore.b2))/2
let vb_b = v(xdut.xcore.vb)
let x_shift_mv  = 1000*abs(x_b  - {$opbase}.x_a)
let s_shift_mv  = 1000*abs(s_b  - {$opbase}.s_a)
let b_shift_mv  = 1000*abs(b_b  - {$opbase}.b_a)
let vb_shift_mv = 1000*abs(vb_b - {$opbase}.vb_a)
if $opok = 1
  echo "x_shift_mv = $&x_shift_mv"
  echo "s_shift_mv = $&s_shift_mv"
  echo "body_shift_mv = $&b_shift_mv"
  echo "vb_shift_mv = $&vb_shift_mv"
end
ac dec 20 1e-6 100
let g = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac g10_b find g at=10
let edge = g10_b - 3
meas ac fl_b when g=edge rise=1
let fl_change_pct = 100*abs(fl_b/{$acbase}.fl_a - 1)
if $opok = 1
  echo "fl_change_pct = $&fl_change_pct"
end
.endc
.end
