* psrr : input-referred supply rejection at 100 Hz
.include spice/arlume.spice
.include benches/fixture.inc
.param gain=1
.param signal_ac=1 supply_ac=0

vdd  vdd 0 dc {vdd} ac {supply_ac}
vsp  sp body dc 0 ac {0.5*signal_ac}
vsn  sn body dc 0 ac {-0.5*signal_ac}

.control
* No transient fallback for the operating point: an .op that Newton,
* gmin and source stepping cannot solve stops the run with no value.
optran 1 1 1 0 0 0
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
ac dec 10 10 1k
if $opok = 1
  write supply.raw v(inp) v(inn) v(outp) v(outn) v(vdd)
end
.endc
.end
