* tb_lo: six beats of 1.2 mV, low range
.param peak=1.2m range_level=0
.include beats.spice
.end
