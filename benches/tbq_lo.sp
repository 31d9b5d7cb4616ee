* tbq_lo: six quarter beats of 300 uV, low range
.param peak=300u range_level=0
.include beats.spice

* step control (quarter beats, 100 us corners only), and the run's time in the log
.include steps_quarter.spice
.end
