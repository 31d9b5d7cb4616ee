* Andelo amplifier: gain, corners, noise and THD at AOUT
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/units.spice
.include ../cells/amp.spice
.param vdd=3.0 ibias=20n dth=0.014 rsrc=20k
.param range=1 vin_pk=0

* supplies and reference
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RREF VREFS VREF 10k

* bias currents as the bias block sinks them
IAMP IREF 0 {0.75*ibias}
ISRVA ISRVA 0 {1e-3*ibias}
ISRVB ISRVB 0 {1e-3*ibias}

* range pins, as the comparator's inverter drives them
VRANGE RANGE 0 {range*vdd}
VRANGEB RANGEB 0 {(1-range)*vdd}

* input from the filter, centred on VREF
VIN IN VREF dc 0 ac 1 sin(0 {vin_pk} 120 0 0 0)

XAMP IN AOUT RANGE RANGEB VREF IREF ISRVA ISRVB VDD 0 amp

* comparator input and wiring at AOUT
CLOAD AOUT 0 0.5p

* The servos run on 10 pA: the default gmin of 1 pS would swamp them and the operating point
* fails. The shunt gives the off load units' inner nodes a DC path in the high range.
.options gmin=1e-15 abstol=1e-15 rshunt=1e15 itl1=1000

.control
set num_threads=1
save aout in xamp.oa

* gain and corners, both ranges
foreach rng 1 0
  alterparam range=$rng
  reset
  ac dec 40 0.1 100k
  meas ac gain_120 find vm(aout) at=120
  meas ac gain_a find vm(xamp.oa) at=120
  meas ac gain_peak max vm(aout)
  let gain_3db = gain_peak/sqrt(2)
  meas ac f_lo when vm(aout)=gain_3db rise=1
  meas ac f_hi when vm(aout)=gain_3db fall=last
  let drive = 0.4/gain_120
  if $rng = 1
    echo "gain_hi = $&gain_120"
    echo "gain_a_hi = $&gain_a"
    echo "f_lo_hi_hz = $&f_lo"
    echo "f_hi_hi_hz = $&f_hi"
    set drive_hi = $&drive
  else
    echo "gain_lo = $&gain_120"
    echo "gain_a_lo = $&gain_a"
    echo "f_lo_lo_hz = $&f_lo"
    echo "f_hi_lo_hz = $&f_hi"
    set drive_lo = $&drive
  end
end

* output noise, high range
alterparam range=1
reset
noise v(aout) vin dec 20 1 10k
let aout_noise_mv = onoise_total*1e3
echo "aout_noise_mvrms = $&aout_noise_mv"

* THD at 400 mV peak, 10 whole periods after 200 ms of settling
foreach rng 1 0
  alterparam range=$rng
  if $rng = 1
    alterparam vin_pk=$drive_hi
  else
    alterparam vin_pk=$drive_lo
  end
  reset
  tran 20.8333u 283.3333m 200m
  linearize aout
  let points = length(aout) - 1
  let wave = aout[0,points-1] - mean(aout[0,points-1])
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
    echo "thd_hi_pct = $&thd"
    echo "aout_pk_hi = $&fundamental"
  else
    echo "thd_lo_pct = $&thd"
    echo "aout_pk_lo = $&fundamental"
  end
end
.endc
.end
