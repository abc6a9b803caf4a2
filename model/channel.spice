* ----------------------------------------------------------------------
* channel.spice : the model in place of the channel's subcircuit
* ----------------------------------------------------------------------

* The card arlume_fit holds the fitted parameters of one corner.
.subckt arlume VDD VSS INP INN OUTP OUTN GAIN IREF VMID
Nmodel VDD VSS INP INN OUTP OUTN GAIN IREF VMID arlume_fit
.ends
