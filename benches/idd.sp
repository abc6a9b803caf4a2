* idd : supply current with the reference current, averaged in a transient
.include spice/arlume.spice
.include benches/fixture.inc
.param gain=1

* supply with 20 mV square ripple at 1 kHz
vdd  vdd 0 pulse({vdd-0.01} {vdd+0.01} 0.5m 1u 1u 499u 1m)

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
* The operating point is converged to 1 mV (vntol) and reltol 1e-3. The
* teraohm nodes (X, VA and the pseudo-resistors' inner nodes) rest on
* currents near the transistor model's numerical floor (about 1e-19 A
* against 1e-13 S at ss, 0 C), so Newton cannot settle them to the default
* microvolt. Design notes, note 7.1.
option vntol=1e-3 reltol=1e-3 itl1=500
op
.include benches/opcheck.inc
save i(vdd)

* The transient is run only from an operating point in regulation. The
* ripple's charging spikes cancel over whole periods, so the mean is taken
* over ten of them after two settling periods.
if $opok = 1
* the transient steps at the netlist's reltol: at 1e-3 the ripple edges
* end in "timestep too small" on the extracted core
  option reltol=1e-4
  tran 2u 12m
  meas tran idd_avg avg i(vdd) from=2m to=12m
  let idd_na = -1e9*idd_avg
  echo "idd_na = $&idd_na"
end
.endc
.end
