* ac_hi: channel gain and corners, high range
.param range_level=1
.include ac.spice
.end
