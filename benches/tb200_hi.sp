* tb200_hi: six beats of 200 uV, the smallest high-range event
.param peak=200u range_level=1
.include beats.spice

* step control (corners where the beats trip, release), and the run's time in the log
.include steps_smallest.spice
.end
