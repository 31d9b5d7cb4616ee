* Andelo sense channel, top level

.include bias.spice
.include gain_in.spice
.include bpf.spice
.include amp.spice
.include cmp.spice

.subckt andelo ELECP ELECN VREF IBIAS VTH RANGE AOUT DET VDD VSS
Xbias IBIAS IGAIN IBPF IAMP ICMP ISRVA ISRVB VDD VSS bias
Xgain ELECP ELECN GOUT VREF IGAIN VDD VSS gain_in
Xbpf GOUT BP LP VREF IBPF VDD VSS bpf
Xamp BP AOUT RANGE RANGEB VREF IAMP ISRVA ISRVB VDD VSS amp
Xcmp AOUT VTH DET RANGE RANGEB ICMP VDD VSS cmp

* wire loads between blocks
XwG GOUT VSS cparasitic c=30f
XwB BP VSS cparasitic c=30f
XwA AOUT VSS cparasitic c=30f
.ends andelo
