* noise: input-referred noise over 70 to 200 Hz, and AOUT noise over the whole band, high range
.param range_level=1 vdd=3.0 ibias=20n dth=0.014 rsrc=20k
.include channel.spice
.include threshold.spice
Vsig ESIG VREF dc 0 ac 1

.control
noise v(aout,vref) Vsig dec 50 70 200
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
noise v(aout,vref) Vsig dec 20 0.1 10k
setplot noise2
let aout_mvrms = onoise_total*1e3
print aout_mvrms
.endc
.end
