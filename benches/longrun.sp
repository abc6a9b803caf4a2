* longrun : 4 s ripple record of the behavioural model, 32 dB range
.include model/channel.spice
.include benches/fixture.inc
.param gain=1

* supply with 20 mV square ripple at 1 kHz
vdd  vdd 0 pulse({vdd-0.01} {vdd+0.01} 0.5m 1u 1u 499u 1m)

* 1 mVpk differential at 10 Hz
vsp  sp body sin(0  0.5m 10)
vsn  sn body sin(0 -0.5m 10)

* maximum step and supply rejection floor, from tools/longrun.py
.csparam maxstep={maxstep}
.csparam psrr_floor={psrr_floor}

.options method=gear

.control
pre_osdi build/model/arlume.osdi
* one thread a run, as in every bench
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)

* fitted supply rejection
echo "record longrun.raw psrr_db $&@arlume_fit[psrr_db]"
tran $&maxstep 4 0 $&maxstep
let vin  = v(inp) - v(inn)
let vout = v(outp) - v(outn)
write longrun.raw vin vout
destroy all

* supply rejection at the floor of the specification
* altermod ignores a parameter name that the model lacks, so the value
* is echoed back and checked by the driver.
altermod arlume_fit psrr_db=$&psrr_floor
echo "record longrun_floor.raw psrr_db $&@arlume_fit[psrr_db]"
tran $&maxstep 4 0 $&maxstep
let vin  = v(inp) - v(inn)
let vout = v(outp) - v(outn)
write longrun_floor.raw vin vout
.endc
.end
