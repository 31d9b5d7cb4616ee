* 120 Hz sine of peak {peak} on the electrode from {sine_start}, threshold parked at VREF + 1.0 V; the deck sets the run's stop, and its figures are over the last 6 periods
.include channel.spice

* AOUT swings to +0.85 V in the low range with 8 mV in, past the usual park at 0.6 V, and the
* comparator edges twice a period stalled the run. 1.0 V keeps DET low through the sine.
Vth VTH MID 1.0
* In the THD decks the sine starts once the channel has settled (AOUT within 2 mV of rest by 110 to 170 ms), and
* the servos get 300 ms, about nine of their time constants, to settle under it before the
* window, so that AOUT's mean there is the shift the sine causes.
Vsig ESIG VREF SIN(0 {peak} 120 {sine_start})
.csparam stop={stop}

.control
save v(aout) v(vref) v(esig)
tran 20u $&stop 0 100u uic
wrdata sine.txt v(vref) v(aout) v(esig)
.endc

* step control through the power-up, and the run's time in the log
.include steps_power_up.spice
