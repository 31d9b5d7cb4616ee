* tb8_lo: six beats of 8 mV, the largest event, low range
.param peak=8m range_level=0
.include beats.spice

* step control (corners where the beats trip, release and kick), and the run's time in the log
.include steps_largest.spice
.end
