* idd: quiet supply current, IBIAS included, in each range
.param range_level=1 vdd=3.0 ibias=20n dth=0.014 rsrc=20k
.include channel.spice
.include threshold.spice
Vsig ESIG VREF 0

* One power-up serves both ranges: RANGE falls at 300 ms, and the low range has as long
* to settle from that edge as the high range has from the supply ramp.
.control
alter @vrange[pwl] = [ 0 0 100u 3.0 0.3 3.0 0.30001 0 ]
save i(vdd)
tran 50u 0.6 0 0.5m uic
meas tran ihigh avg i(vdd) from=0.25 to=0.30
meas tran ilow avg i(vdd) from=0.55 to=0.60
let hi_ua = -ihigh*1e6
let lo_ua = -ilow*1e6
print hi_ua
print lo_ua
.endc

* step control through the power-up and the range switch, and the run's time in the log
.include steps_range.spice
.end
