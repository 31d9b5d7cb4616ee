* Small-signal response of the channel, electrode to AOUT
.include channel.spice
.include threshold.spice
Vsig ESIG VREF dc 0 ac 1

.control
save v(aout) v(vref)
ac dec 40 1 10k
let response = mag(v(aout) - v(vref))
meas ac gain find response at=120
meas ac peak max response
let corner = peak/sqrt(2)
meas ac f_lo_hz when response=corner rise=1
meas ac f_hi_hz when response=corner fall=last
.endc
