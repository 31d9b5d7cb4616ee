* Andelo amplifier: power-up, servo B's offset, gain, THD and AOUT's mean shift under a 400 mV sine
.include ../cells/units.spice
.include ../cells/amp.spice
.param range=1 vin_pk=10m

* supplies and reference, ramped from 0 V over 5 ms, then the bias currents
* With the chain's 100 us ramp the low range stopped near 0.28 ms at 0 C ('timestep too small'),
* as stage A's switched load slices came on, their mirror nodes rising at 40 V/ms.
VDD VDD 0 DC {vdd} PWL(0 0 5m {vdd})
VMID MID 0 DC {vdd/2} PWL(0 0 5m {vdd/2})
RREF MID VREF 10k
CREF VREF 0 1n

* bias currents as the bias block sinks them, once the supply is up
IAMP IREF 0 DC {0.75*ibias} PWL(0 0 5m 0 5.1m {0.75*ibias})
ISRVA ISRVA 0 DC {1e-3*ibias} PWL(0 0 5m 0 5.1m {1e-3*ibias})
ISRVB ISRVB 0 DC {1e-3*ibias} PWL(0 0 5m 0 5.1m {1e-3*ibias})

* range pins, as the comparator's inverter drives them
VRANGE RANGE 0 DC {range*vdd} PWL(0 0 5m {range*vdd})
VRANGEB RANGEB 0 DC {(1-range)*vdd} PWL(0 0 5m {(1-range)*vdd})

* input from the filter: quiet until 300 ms, then a sine that gives about 400 mV at AOUT
VIN IN VREF DC 0 SIN(0 {vin_pk} 120 0.3)

XAMP IN AOUT RANGE RANGEB VREF IREF ISRVA ISRVB VDD 0 amp

* comparator input and wiring at AOUT
CLOAD AOUT 0 0.5p

* The servos run on 20 pA: the default gmin of 1 pS would swamp them.
* Trapezoidal integration and a 0.1 fC charge tolerance, as in the chain decks: with gear the run
* stopped 48 us after the bias currents came on at tt, with corners 10 us apart there. No node
* shunt, since one on servo B's tail node lags AOUT (20 fF moved the mean shift from 1.7 to 4.4 mV).
.options method=trap reltol=1e-4 gmin=1e-15 abstol=1e-15 chgtol=1e-16

.control
set num_threads=1

* One power-up a range. The rest is AOUT's mean over 250 to 300 ms, once the start-up boost has
* faded, servo B's offset; the sine's figures come from six periods at 550 ms, 250 ms into it.
foreach rng 1 0
  alterparam range=$rng
  if $rng = 1
    alterparam vin_pk=10m
    set r = hi
  else
    alterparam vin_pk=40m
    set r = lo
  end
  reset
  save v(aout) v(vref) v(in) v(xamp.sa) v(xamp.sb)
  tran 20u 0.6 0 0.2m uic
  if time[length(time) - 1] < 0.6
    echo "amp_{$r}_stopped = 1"
    destroy all
    continue
  end
  let out = v(aout) - v(vref)
  meas tran sa_6ms find v(xamp.sa) at=6m
  meas tran sb_6ms find v(xamp.sb) at=6m
  meas tran vref_6ms find v(vref) at=6m
  meas tran aout_rest avg v(aout) from=0.25 to=0.3
  meas tran vref_rest avg v(vref) from=0.25 to=0.3
  let rest = aout_rest - vref_rest

  * settling: the last time before the sine that AOUT is more than 2 mV from its rest
  let away = abs(out - rest) gt 2m
  let settle = 0
  let k = 0
  while time[k] lt 0.3
    if away[k] = 1
      let settle = time[k+1]
    end
    let k = k + 1
  end
  let settle_ms = 1e3*settle
  let offset = 1e3*rest
  let kick_a = 1e3*(sa_6ms - vref_6ms)
  let kick_b = 1e3*(sb_6ms - vref_6ms)
  echo "offset_{$r}_mv = $&offset"
  echo "settle_{$r}_ms = $&settle_ms"
  echo "sa_6ms_{$r}_mv = $&kick_a"
  echo "sb_6ms_{$r}_mv = $&kick_b"

  * linearize makes a new plot, so the rest goes along as text
  set rest = "$&rest"

  * the sine's window on a uniform grid: 6 periods of 120 Hz from 550 ms
  linearize v(aout) v(vref) v(in)
  let out = v(aout) - v(vref)
  let drive = v(in) - v(vref)
  let inside = (time ge 0.55) and (time lt 0.55 + 6/120)
  let wave = out*inside
  let share = mean(inside)
  let level = mean(wave)/share
  let phase = 2*pi*120*time
  let harmonic = 1
  let fundamental = 0
  let residue = 0
  while harmonic le 10
    let re = 2*mean((out - level)*inside*cos(harmonic*phase))/share
    let im = 2*mean((out - level)*inside*sin(harmonic*phase))/share
    let amplitude = sqrt(re^2 + im^2)
    if harmonic = 1
      let fundamental = amplitude
    else
      let residue = residue + amplitude^2
    end
    let harmonic = harmonic + 1
  end
  let re = 2*mean(drive*inside*cos(phase))/share
  let im = 2*mean(drive*inside*sin(phase))/share
  let gain = fundamental/sqrt(re^2 + im^2)
  let thd = 100*sqrt(residue)/fundamental
  let shift = 1e3*(level - $rest)
  let aout_pk = 1e3*fundamental
  echo "gain_$r = $&gain"
  echo "thd_{$r}_pct = $&thd"
  echo "aout_pk_{$r}_mv = $&aout_pk"
  echo "shift_{$r}_mv = $&shift"
  destroy all
end
.endc

* step control through the power-up and the bias turn-on, and the run's time in the log
.include steps_amp.spice
.end
