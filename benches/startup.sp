* startup : bias and common-mode nodes after a 1 ms supply ramp
.include spice/arlume.spice
.include benches/fixture.inc
.param gain=0
.param ramp=1 ripple=1

* 1 ms ramp in series with 20 mV square ripple at 1 kHz
vramp vdd  vrip pwl(0 {(1-ramp)*vdd} 1m {vdd})
vrip  vrip 0    pulse({-0.01*ripple} {0.01*ripple} 0.5m 1u 1u 499u 1m)

* latched states, from the first cut's ramps; all zero on the ramp, which
* starts from zero anyway
.param xic=0 yic=0 oic=0 tic=0
.ic v(xdut.x1)={xic} v(xdut.x2)={xic} v(xdut.y1)={yic} v(xdut.y2)={yic}
.ic v(outp)={oic} v(outn)={oic}
* timer re-armed: the first timer empty, both holds asserted
.ic v(xdut.xcore.stra)=0 v(xdut.sa)={tic} v(xdut.st)={tic} v(xdut.xcore.str)={tic}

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
* targets at the full supply, ramp source at its final value
alterparam ramp=0
alterparam ripple=0
reset
* The operating point is converged to 1 mV (vntol) and reltol 1e-3. The
* teraohm nodes (X, VA and the pseudo-resistors' inner nodes) rest on
* currents near the transistor model's numerical floor (about 1e-19 A
* against 1e-13 S at ss, 0 C), so Newton cannot settle them to the default
* microvolt. Design notes, note 7.1. The ramp below runs at the netlist's
* own tolerances.
option vntol=1e-3 reltol=1e-3 itl1=500
op
.include benches/opcheck.inc
* nodes judged, with the common modes of X and of the outputs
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
  write startup_op.raw vmid vn vb yr va xcm vt cmc ocm b1 b2
end

* ramp only when the targets are known
if $opok = 1
  alterparam ramp=1
  alterparam ripple=1
  reset
  save v(vmid) v(iref) v(xdut.xcore.vb) v(xdut.xcore.yr) v(xdut.va) v(xdut.x1) v(xdut.x2) v(xdut.vt) v(xdut.cmc) v(outp) v(outn) v(xdut.xcore.b1) v(xdut.xcore.b2)
  tran 20u 100m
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
  write startup.raw vmid vn vb yr va xcm vt cmc ocm b1 b2
end

* latched starts at the full supply with ripple and the timer re-armed,
* 60 ms each against the 50 ms of the row:
* X 25 mV below VA with stage 1 high and the outputs at VSS, then X 25 mV
* above VA with stage 1 low and the outputs at VDD
if $opok = 1
  foreach state 1 2
    * each tran leaves a new plot current, so the targets are read again
    let vfull = {$opplot}.opvdd
    let xlow = {$opplot}.va - 0.025
    let xhigh = {$opplot}.va + 0.025
    alterparam ramp=0
    alterparam ripple=1
    alterparam tic=$&vfull
    if $state = 1
      set name = low
      alterparam xic=$&xlow
      alterparam yic=$&vfull
      alterparam oic=0
    else
      set name = high
      alterparam xic=$&xhigh
      alterparam yic=0
      alterparam oic=$&vfull
    end
    reset
    * The state's operating point, with its nodes held at the latched
    * values, takes more gmin and source steps than the plain one: with
    * 500 iterations and the default step counts it failed at ss in the
    * high state (design notes, note 7.12), and with 5000 iterations and
    * 100 steps of each it failed at tt in the low state on the extracted
    * core (note 7.18). These are steps of the operating point, not a
    * transient fallback.
    option vntol=1e-3 itl1=20000 gminsteps=300 srcsteps=300
    save v(vmid) v(iref) v(xdut.xcore.vb) v(xdut.xcore.yr) v(xdut.va) v(xdut.x1) v(xdut.x2) v(xdut.vt) v(xdut.cmc) v(outp) v(outn) v(xdut.xcore.b1) v(xdut.xcore.b2)
    tran 20u 60m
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
    write latch_{$name}.raw vmid vn vb yr va xcm vt cmc ocm b1 b2
  end
end
.endc
.end
