* ----------------------------------------------------------------------
* fixture.inc : electrodes, loads and reference current
* ----------------------------------------------------------------------

* channel under test
xdut vdd vss inp inn outp outn gate iref vmid arlume
vss  vss 0 0
vgate gate 0 {gain*vdd}

* reference current from the SoC mirror
iref  vdd iref 5n
rref  vdd iref 2g
cref  vdd iref 1p

* electrodes, 51 kOhm || 47 nF a lead, reference lead to VMID
.param electrode_noise=1
rer  body vmid 51k noisy={electrode_noise}
cer  body vmid 47n
rep  sp   inp  51k noisy={electrode_noise}
cep  sp   inp  47n
ren  sn   inn  51k noisy={electrode_noise}
cen  sn   inn  47n

* sampling loads
cl1  outp 0 2p
cl2  outn 0 2p
