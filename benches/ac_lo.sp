* ac_lo: channel gain at 120 Hz from a 800u peak sine, low range, threshold parked 1.0 V above VREF
.param peak=800u range_level=0 sine_start=0.15 stop=0.4
* The gain needs no settled mean under the sine, so the sine starts once AOUT is near its rest
* and the run ends after 250 ms of it.
.include thd.spice
.end
