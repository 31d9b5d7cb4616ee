* Detection run: six triangular beats of peak {peak} on the electrode, 250 ms apart from 350 ms,
* rising in 2.0 to 3.0 ms and falling in 13 ms. Pulses are counted from 300 ms.
.include channel.spice
.include threshold.spice

Vsig ESIG VREF PWL(0 0
+ 0.350 0 {0.350+2.0m} {peak} {0.350+2.0m+13m} 0
+ 0.600 0 {0.600+2.2m} {peak} {0.600+2.2m+13m} 0
+ 0.850 0 {0.850+2.4m} {peak} {0.850+2.4m+13m} 0
+ 1.100 0 {1.100+2.6m} {peak} {1.100+2.6m+13m} 0
+ 1.350 0 {1.350+2.8m} {peak} {1.350+2.8m+13m} 0
+ 1.600 0 {1.600+3.0m} {peak} {1.600+3.0m+13m} 0)

* Steps of up to 2 ms between the beats; the step control include keeps them short wherever
* DET can switch and while the channel settles after its power-up.
.control
save v(det) v(vdd) i(vdd)
tran 50u 1.85 0 2m uic
meas tran isupply avg i(vdd) from=0.25 to=0.30
let idd_ua = -isupply*1e6
print idd_ua
wrdata beats.txt v(det) v(vdd)
.endc
