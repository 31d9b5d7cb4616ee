* 120 Hz sine of peak {amp} on the electrode from 100 ms; THD at AOUT over 6 periods from 350 ms
.include channel.spice
.include threshold.spice
Vsig ESIG VREF SIN(0 {amp} 120 0.1)

.control
save v(aout) v(vref)
tran 20u 0.40 0 40u
wrdata thd.txt v(vref) v(aout)
.endc
