* tb_hi: six beats of 300 uV, high range
.param peak=300u range_level=1
.include beats.spice

* step control (corners where the beats trip and release), and the run's time in the log
.include steps.spice
.end
