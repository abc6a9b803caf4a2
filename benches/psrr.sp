* psrr : input-referred supply rejection at 100 Hz
.include spice/arlume.spice
.include benches/fixture.inc
.param gain=1
.param signal_ac=1 supply_ac=0

vdd  vdd 0 dc {vdd} ac {supply_ac}
vsp  sp body dc 0 ac {0.5*signal_ac}
vsn  sn body dc 0 ac {-0.5*signal_ac}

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
* microvolt. Design notes, note 7.1. The analyses here are small-signal.
option vntol=1e-3 reltol=1e-3 itl1=500
option klu
op
.include benches/opcheck.inc

* replica and stage-2 bias of this sample, design review R6
if $opok = 1
  echo "yr_v = $&v(xdut.xcore.yr)"
  echo "vb_v = $&v(xdut.xcore.vb)"
  echo "cmc_v = $&v(xdut.cmc)"
end

* signal run, then supply run, same sample
save v(inp) v(inn) v(outp) v(outn) v(vdd)
ac dec 10 10 1k
if $opok = 1
  write signal.raw v(inp) v(inn) v(outp) v(outn) v(vdd)
end

alterparam signal_ac=0
alterparam supply_ac=1
reset
* reset restores the netlist options: the operating point's again
option vntol=1e-3 reltol=1e-3 itl1=500
ac dec 10 10 1k
if $opok = 1
  write supply.raw v(inp) v(inn) v(outp) v(outn) v(vdd)
end
.endc
.end
