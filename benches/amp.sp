* Andelo amplifier: gain, servo corners and coupling, noise, THD and start-up at AOUT
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/units.spice
.include ../cells/amp.spice
.param vdd=3.0 ibias=20n
.param range=1 vin_pk=0 ramp=0

* supplies and reference; ramp=1 turns them on from 0 V as the chain's fixture does
VDD VDD 0 DC {vdd} PWL(0 {vdd*(1-ramp)} 100u {vdd})
VMID MID 0 DC {vdd/2} PWL(0 {vdd/2*(1-ramp)} 100u {vdd/2})
RREF MID VREF 10k
CREF VREF 0 1n

* bias currents as the bias block sinks them
IAMP IREF 0 DC {0.75*ibias} PWL(0 {0.75*ibias*(1-ramp)} 100u {0.75*ibias*(1-ramp)} 200u {0.75*ibias})
ISRVA ISRVA 0 DC {1e-3*ibias} PWL(0 {1e-3*ibias*(1-ramp)} 100u {1e-3*ibias*(1-ramp)} 200u {1e-3*ibias})
ISRVB ISRVB 0 DC {1e-3*ibias} PWL(0 {1e-3*ibias*(1-ramp)} 100u {1e-3*ibias*(1-ramp)} 200u {1e-3*ibias})

* range pins, as the comparator's inverter drives them
VRANGE RANGE 0 DC {range*vdd} PWL(0 {range*vdd*(1-ramp)} 100u {range*vdd})
VRANGEB RANGEB 0 DC {(1-range)*vdd} PWL(0 {(1-range)*vdd*(1-ramp)} 100u {(1-range)*vdd})

* input from the filter, centred on VREF
VIN IN VREF dc 0 ac 1 sin(0 {vin_pk} 120 0 0 0)

XAMP IN AOUT RANGE RANGEB VREF IREF ISRVA ISRVB VDD 0 amp

* comparator input and wiring at AOUT
CLOAD AOUT 0 0.5p

* The servos run on 20 pA: the default gmin of 1 pS would swamp them.
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15

.control
set num_threads=1

* Newton finds no operating point with the servos on pA, and nodesets land it in a dead
* state, so every operating point is the end of a 150 ms transient from 0 V. A reset clears
* that setting, so it follows every reset.

* gain, band, servo corners and coupling, both ranges
foreach rng 1 0
  alterparam range=$rng
  reset
  optran 0 0 0 100u 150m 0
  ac dec 40 0.1 100k
  let gain = mag(v(aout)/v(in))
  let gain_a = mag(v(xamp.oa)/v(in))
  let gain_b = mag((v(aout) - v(vref))/(v(xamp.oa) - v(vref)))
  let coupling_a = real((v(xamp.sa) - v(vref))/(v(xamp.oa) - v(vref)))
  let coupling_b = real((v(xamp.sb) - v(vref))/(v(aout) - v(vref)))
  meas ac gain_120 find gain at=120
  meas ac gain_a_120 find gain_a at=120
  meas ac alpha_a find coupling_a at=120
  meas ac alpha_b find coupling_b at=120
  let corner_a = vecmax(gain_a)/sqrt(2)
  let corner_b = vecmax(gain_b)/sqrt(2)
  let corner = vecmax(gain)/sqrt(2)
  meas ac f_servo_a when gain_a=corner_a rise=1
  meas ac f_servo_b when gain_b=corner_b rise=1
  meas ac f_lo when gain=corner rise=1
  meas ac f_hi when gain=corner fall=last
  let drive = 0.4/gain_120
  let coupling_a_pct = 100*alpha_a
  let coupling_b_pct = 100*alpha_b
  if $rng = 1
    set r = hi
    set drive_hi = $&drive
  else
    set r = lo
    set drive_lo = $&drive
  end
  echo "gain_$r = $&gain_120"
  echo "gain_a_$r = $&gain_a_120"
  echo "f_lo_{$r}_hz = $&f_lo"
  echo "f_hi_{$r}_hz = $&f_hi"
  echo "f_servo_a_{$r}_hz = $&f_servo_a"
  echo "f_servo_b_{$r}_hz = $&f_servo_b"
  echo "coupling_a_{$r}_pct = $&coupling_a_pct"
  echo "coupling_b_{$r}_pct = $&coupling_b_pct"
  destroy all
end

* output noise of the amplifier alone, high range
alterparam range=1
reset
optran 0 0 0 100u 150m 0
noise v(aout,vref) vin dec 20 0.1 10k
setplot noise2
let aout_noise_mv = onoise_total*1e3
echo "aout_noise_mvrms = $&aout_noise_mv"
destroy all

* THD at 400 mV peak from the settled state: 6 whole periods after 150 ms
foreach rng 1 0
  alterparam range=$rng
  alterparam vin_pk=0
  reset
  optran 0 0 0 100u 150m 0
  op
  let rest = v(aout) - v(vref)
  set rest = "$&rest"
  if $rng = 1
    alterparam vin_pk=$drive_hi
  else
    alterparam vin_pk=$drive_lo
  end
  reset
  optran 0 0 0 100u 150m 0
  tran 20.8333u 200m 150m
  linearize v(aout) v(vref) v(xamp.oa)
  let out = v(aout) - v(vref)
  let points = length(out) - 1
  let wave = out[0,points-1]
  let shift = 1e3*(mean(wave) - $rest)
  let wave = wave - mean(wave)
  let oa_pk = 1e3*vecmax(abs(v(xamp.oa) - v(vref)))
  let phase = 2*pi*120*(time[0,points-1] - time[0])
  let harmonic = 1
  let fundamental = 0
  let residue = 0
  while harmonic le 10
    let re = 2*mean(wave*cos(harmonic*phase))
    let im = 2*mean(wave*sin(harmonic*phase))
    let amplitude = sqrt(re^2 + im^2)
    if harmonic = 1
      let fundamental = amplitude
    else
      let residue = residue + amplitude^2
    end
    let harmonic = harmonic + 1
  end
  let thd = 100*sqrt(residue)/fundamental
  if $rng = 1
    set r = hi
  else
    set r = lo
  end
  echo "thd_{$r}_pct = $&thd"
  echo "aout_pk_{$r} = $&fundamental"
  echo "oa_pk_{$r}_mv = $&oa_pk"
  echo "aout_mean_shift_{$r}_mv = $&shift"
  destroy all
end

* start-up from a 100 us supply ramp: servo kicks at 1 ms, time until AOUT stays within 2 mV
foreach rng 1 0
  alterparam range=$rng
  alterparam vin_pk=0
  alterparam ramp=1
  reset
  optran 0 0 0 100u 150m 0
  tran 50u 400m 0 0.5m uic
  let out = v(aout) - v(vref)
  let sa = v(xamp.sa) - v(vref)
  let sb = v(xamp.sb) - v(vref)
  meas tran sa_1ms find sa at=1m
  meas tran sb_1ms find sb at=1m
  meas tran aout_1ms find out at=1m
  let last = length(out) - 1
  let away = abs(out - out[last]) gt 2m
  let settle = 0
  let k = 0
  while k lt last
    if away[k] = 1
      let settle = time[k+1]
    end
    let k = k + 1
  end
  let settle_ms = 1e3*settle
  let kick_a = 1e3*sa_1ms
  let kick_b = 1e3*sb_1ms
  let aout_start = 1e3*aout_1ms
  if $rng = 1
    set r = hi
  else
    set r = lo
  end
  echo "sa_1ms_{$r}_mv = $&kick_a"
  echo "sb_1ms_{$r}_mv = $&kick_b"
  echo "aout_1ms_{$r}_mv = $&aout_start"
  echo "settle_{$r}_ms = $&settle_ms"
  destroy all
  alterparam ramp=0
end
.endc
.end
