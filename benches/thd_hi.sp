* thd_hi: THD at AOUT for a 2 mV peak 120 Hz sine, high range, threshold parked 1.0 V above VREF
.param peak=2m range_level=1 sine_start=0.25 stop=0.6
.include thd.spice
.end
