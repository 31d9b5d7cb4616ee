* startup: AOUT settling after the 100 us supply ramp, IBIAS on, in each range
.param range_level=1
.include channel.spice

* The threshold is parked so that the comparator loads AOUT but stays put while AOUT settles.
.include threshold_parked.spice
Vsig ESIG VREF 0

.control
save v(aout) v(vref) v(xdut.xamp.sa) v(xdut.xamp.sb)
tran 50u 0.5 0 0.5m uic
wrdata startup_hi.txt v(aout) v(vref) v(xdut.xamp.sa) v(xdut.xamp.sb)

alterparam range_level=0
reset
save v(aout) v(vref) v(xdut.xamp.sa) v(xdut.xamp.sb)
tran 50u 0.5 0 0.5m uic
wrdata startup_lo.txt v(aout) v(vref) v(xdut.xamp.sa) v(xdut.xamp.sb)
.endc

* step control through the power-up, and the run's time in the log
.include steps_power_up.spice
.end
