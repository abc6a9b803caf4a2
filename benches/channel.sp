* channel : midband gain and -3 dB points of the whole channel
.include spice/arlume.spice
.include benches/fixture.inc
.param gain=1

vdd  vdd 0 {vdd}
vsp  sp body dc 0 ac  0.5
vsn  sn body dc 0 ac -0.5

.control
op
.include benches/opcheck.inc

* NMOS body DC, design review R11
let body_mv = 1000*max(abs(v(xdut.xcore.b1)), abs(v(xdut.xcore.b2)))
if $opok = 1
  echo "body_mv = $&body_mv"
end

ac dec 40 1m 100k
if $opok = 1
  write channel.raw v(inp) v(inn) v(outp) v(outn)
end
.endc
.end
