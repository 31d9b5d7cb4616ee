* ac_lo: channel gain and corners, low range
.param range_level=0
.include ac.spice
.end
