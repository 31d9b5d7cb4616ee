* ac_hi: channel gain at 120 Hz from a 200u peak sine, high range, threshold parked 1.0 V above VREF
.param peak=200u range_level=1
.include thd.spice
.end
