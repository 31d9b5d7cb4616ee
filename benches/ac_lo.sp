* ac_lo: channel gain at 120 Hz from a 800u peak sine, low range, threshold parked 1.0 V above VREF
.param peak=800u range_level=0
.include thd.spice
.end
