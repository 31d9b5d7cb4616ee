* 120 Hz sine of peak {peak} on the electrode from 100 ms, threshold parked at VREF + 1.0 V; figures over 6 periods from 350 ms
.include channel.spice

* AOUT swings to +0.85 V in the low range with 8 mV in, past the usual park at 0.6 V, and the
* comparator edges twice a period stalled the run. 1.0 V keeps DET low through the sine.
Vth VTH MID 1.0
Vsig ESIG VREF SIN(0 {peak} 120 0.1)

.control
save v(aout) v(vref) v(esig)
tran 20u 0.40 0 100u uic
wrdata sine.txt v(vref) v(aout) v(esig)
.endc
