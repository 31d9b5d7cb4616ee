* tbq_lo: six quarter beats of 300 uV, low range
.param peak=300u range_level=0
.include beats.spice
.end
