* thd : distortion for a 5 mVpk 10 Hz input, with rail ripple
.include spice/arlume.spice
.include benches/fixture.inc
.param gain=1

* supply with 20 mV square ripple at 1 kHz
vdd  vdd 0 pulse({vdd-0.01} {vdd+0.01} 0.5m 1u 1u 499u 1m)

* 5 mVpk differential at 10 Hz
vsp  sp body sin(0  2.5m 10)
vsn  sn body sin(0 -2.5m 10)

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

* One settling period, then the two that the post script reads. The
* transient is run only from an operating point in regulation.
save v(outp) v(outn)
if $opok = 1
* the transient steps at the netlist's reltol: at 1e-3 the ripple edges
* end in "timestep too small" on the extracted core
  option reltol=1e-4
  tran 20u 0.3 0 100u
  write thd.raw v(outp) v(outn)
end
.endc
.end
