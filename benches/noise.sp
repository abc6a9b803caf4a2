* noise : input-referred noise from 1 to 150 Hz, electrodes noiseless
.include spice/arlume.spice
.include benches/fixture.inc
.param gain=1
.param electrode_noise=0

vdd  vdd 0 {vdd}

* differential drive, sn mirrors sp about the reference lead
vsp  sp body dc 0 ac 1
esn  sn body sp body -1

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

* The differential input is twice vsp, so the figure is twice the noise
* referred to vsp.
* A decade sweep of 1 to 150 Hz stops at its last point under 150 Hz
* (141 Hz at 20 points a decade), so the band is swept in 1 Hz steps.
noise v(outp,outn) vsp lin 150 1 150
setplot noise2
let vn_uvrms = 2e6*inoise_total
if $opok = 1
  echo "vn_uvrms = $&vn_uvrms"
end
.endc
.end
