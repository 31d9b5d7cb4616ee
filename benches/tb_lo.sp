* tb_lo: six beats of 1.2 mV, low range
.param peak=1.2m range_level=0
.include beats.spice

* step control (corners where the beats trip and release), and the run's time in the log
.include steps.spice
.end
