* tbq_hi: six quarter beats of 75 uV, high range
.param peak=75u range_level=1
.include beats.spice

* step control (quarter beats, 100 us corners only), and the run's time in the log
.include steps_quarter.spice
.end
