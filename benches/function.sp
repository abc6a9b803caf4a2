* function : channel gain from a 10 Hz transient with rail ripple
.include spice/arlume.spice
.include benches/fixture.inc
.param gain=1

* supply with 20 mV square ripple at 1 kHz
vdd  vdd 0 pulse({vdd-0.01} {vdd+0.01} 0.5m 1u 1u 499u 1m)

* 1 mVpk differential at 10 Hz
vsp  sp body sin(0  0.5m 10)
vsn  sn body sin(0 -0.5m 10)

* nominal gain of the selected range, dB
vnom nom 0 {20+12*gain}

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
set nominal = "$&v(nom)"
save v(inp) v(inn) v(outp) v(outn)

* transient only from an operating point in regulation
if $opok = 1
* the transient steps at the netlist's reltol: at 1e-3 the ripple edges
* end in "timestep too small" on the extracted core
  option reltol=1e-4
  tran 20u 0.2
  linearize
  let vin  = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  let phase = 2*pi*10*time
  let n = length(time)
  let first = floor(n/2)
  let last = n - 2
  let sn = sin(phase)
  let cs = cos(phase)
  let win = vin[first,last]
  let wout = vout[first,last]
  let wsn = sn[first,last]
  let wcs = cs[first,last]
  let ains = 2*mean(win*wsn)
  let ainc = 2*mean(win*wcs)
  let aouts = 2*mean(wout*wsn)
  let aoutc = 2*mean(wout*wcs)
  let gain_db = db(sqrt(aouts^2 + aoutc^2) / sqrt(ains^2 + ainc^2))
  let gain_err_db = abs(gain_db - $nominal)
  echo "gain_measured_db = $&gain_db"
  echo "gain_err_db = $&gain_err_db"
end
.endc
.end
