* ac_hi: channel gain at 120 Hz from a 200u peak sine, high range, threshold parked 1.0 V above VREF
.param peak=200u range_level=1 sine_start=0.15 stop=0.4
* The gain needs no settled mean under the sine, so the sine starts once AOUT is near its rest
* and the run ends after 250 ms of it.
.include thd.spice
.end
