* 120 Hz sine of peak {peak} on the electrode from 100 ms, threshold parked at VREF + 0.6 V; figures over 6 periods from 350 ms
.include channel.spice
.include threshold_parked.spice
Vsig ESIG VREF SIN(0 {peak} 120 0.1)

.control
save v(aout) v(vref) v(esig)
tran 20u 0.40 0 100u uic
wrdata sine.txt v(vref) v(aout) v(esig)
.endc
