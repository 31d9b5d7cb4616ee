* tb200_hi: six beats of 200 uV, the smallest high-range event
.param peak=200u range_level=1
.include beats.spice
.end
