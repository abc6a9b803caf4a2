* supply : recovery after fast and slow ramps and a dip of the rail
.include spice/arlume.spice
.include benches/fixture.inc
.param gain=0 case=1
.param live=1

* case 1: 0.1 ms ramp from zero; case 2: 30 ms ramp from zero; case 3:
* a 1 ms ramp, then from 60 ms the full rail dips to 0.2 V for 2 ms with
* 10 us edges. The dip starts from a ramp because an operating point at
* the full rail with the ripple on is not found at every corner.
.param t1={case == 1 ? 0.1m : case == 2 ? 30m : 1m}
.param t2={case == 3 ? 60m : 1}
vramp vdd  vrip pwl(0 {live ? 0 : vdd} {t1} {vdd} {t2} {vdd}
+                  {t2 + 10u}  {case == 3 && live ? 0.2 : vdd}
+                  {t2 + 2.01m} {case == 3 && live ? 0.2 : vdd}
+                  {t2 + 2.02m} {vdd})
vrip  vrip 0    pulse({-0.01*live} {0.01*live} 0.5m 1u 1u 499u 1m)

* the case, for the record's length
vcase ncase 0 {case}
rcase ncase 0 1

* electrodes at rest
vsp  sp body 0
vsn  sn body 0

.options method=gear

.control
* one thread a run: ngspice starts two OpenMP threads by default, and
* CI already runs one simulation on each core
set num_threads=1
* No transient fallback for the operating point: an .op that Newton,
* gmin and source stepping cannot solve stops the run with no value.
optran 1 1 1 0 0 0

* targets at the full supply without ripple
alterparam live=0
reset
* operating point to 1 mV: the teraohm nodes, design notes 7.1
option vntol=1e-3 reltol=1e-3 itl1=500
op
.include benches/opcheck.inc
let vmid = v(vmid)
let vn   = v(iref)
let vb   = v(xdut.xcore.vb)
let yr   = v(xdut.xcore.yr)
let va   = v(xdut.va)
let xcm  = (v(xdut.x1) + v(xdut.x2))/2
let vt   = v(xdut.vt)
let cmc  = v(xdut.cmc)
let ocm  = (v(outp) + v(outn))/2
let b1   = v(xdut.xcore.b1)
let b2   = v(xdut.xcore.b2)
set opplot = $curplot
setplot new
let vmid = {$opplot}.vmid
let vn = {$opplot}.vn
let vb = {$opplot}.vb
let yr = {$opplot}.yr
let va = {$opplot}.va
let xcm = {$opplot}.xcm
let vt = {$opplot}.vt
let cmc = {$opplot}.cmc
let ocm = {$opplot}.ocm
let b1 = {$opplot}.b1
let b2 = {$opplot}.b2
if $opok = 1
  write supply_op.raw vmid vn vb yr va xcm vt cmc ocm b1 b2
end

* the case, 60 ms after the rail is back
let tstop = 67e-3 + 23e-3*({$opplot}.ncase gt 1.5)*({$opplot}.ncase lt 2.5) + 60e-3*({$opplot}.ncase gt 2.5)
if $opok = 1
  alterparam live=1
  reset
  save v(vdd) v(vmid) v(iref) v(xdut.xcore.vb) v(xdut.xcore.yr) v(xdut.va) v(xdut.x1) v(xdut.x2) v(xdut.vt) v(xdut.cmc) v(outp) v(outn) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.st)
  tran 20u $&tstop
  let rail = v(vdd)
  let vmid = v(vmid)
  let vn   = v(iref)
  let vb   = v(xdut.xcore.vb)
  let yr   = v(xdut.xcore.yr)
  let va   = v(xdut.va)
  let xcm  = (v(xdut.x1) + v(xdut.x2))/2
  let vt   = v(xdut.vt)
  let cmc  = v(xdut.cmc)
  let ocm  = (v(outp) + v(outn))/2
  let b1   = v(xdut.xcore.b1)
  let b2   = v(xdut.xcore.b2)
  let st   = v(xdut.st)
  write supply.raw rail vmid vn vb yr va xcm vt cmc ocm b1 b2 st
end
.endc
.end
