* thd_lo: THD at AOUT for an 8 mV peak 120 Hz sine, low range, threshold parked 1.0 V above VREF
.param peak=8m range_level=0 sine_start=0.25 stop=0.6
.include thd.spice
.end
