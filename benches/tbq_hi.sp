* tbq_hi: six quarter beats of 75 uV, high range
.param peak=75u range_level=1
.include beats.spice
.end
