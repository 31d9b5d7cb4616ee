* idd: quiet supply current, IBIAS included, in each range
.param range_level=1 vdd=3.0 ibias=20n dth=0.014 rsrc=20k
.include channel.spice
.include threshold.spice
Vsig ESIG VREF 0

.control
save i(vdd)
tran 100u 0.3 0 1m uic
meas tran isupply avg i(vdd) from=0.25 to=0.30
let hi_ua = -isupply*1e6
print hi_ua
alterparam range_level=0
reset
save i(vdd)
tran 100u 0.3 0 1m uic
meas tran isupply avg i(vdd) from=0.25 to=0.30
let lo_ua = -isupply*1e6
print lo_ua
.endc
.end
