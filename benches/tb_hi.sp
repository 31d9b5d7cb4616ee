* tb_hi: six beats of 300 uV, high range
.param peak=300u range_level=1
.include beats.spice
.end
