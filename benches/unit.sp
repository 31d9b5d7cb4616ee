* ota_k unit bench: gm, flatness, HD3, noise and idle current of ota_narrow and ota_wide
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param vdd=3.0 ibias=20n
* block reference of gain_in and amp, which follows ibias
.param itail={0.75*ibias}
* tail unit of units.spice, for the VB diodes
.param wtail=2u ltail=10u

.include ../cells/units.spice

* supplies and reference
VDD VDD 0 {vdd}
VREF REF 0 {vdd/2}

* differential drive: DC for sweeps, 120 Hz sine for distortion
VD VD 0 dc 0 ac 1 sin(0 0.05 120)
EP_S INP_S REF VD 0 0.5
EN_S INN_S REF VD 0 -0.5
EP_A INP_A REF VD 0 1
EO_L OUT_L REF VD 0 1

* one VB line a unit, as each block makes its own
.subckt vbline VB VDD
XB1 VB VB VDD VDD sg13_hv_pmos w={wtail} l={ltail}
XB2 VB VB VDD VDD sg13_hv_pmos w={wtail} l={ltail}
IREF VB 0 {itail}
.ends vbline

* units: output held at VREF, supply through its own meter
XVB1 VB1 VDD vbline
VS1 VDD1 VDD 0
XU1 INP_S INN_S OUT1 VB1 VDD1 0 ota_narrow
VO1 OUT1 REF 0
XVB2 VB2 VDD vbline
VS2 VDD2 VDD 0
XU2 INP_A REF OUT2 VB2 VDD2 0 ota_narrow
VO2 OUT2 REF 0
XVB3 VB3 VDD vbline
VS3 VDD3 VDD 0
XU3 INP_S INN_S OUT3 VB3 VDD3 0 ota_wide
VO3 OUT3 REF 0
XVB4 VB4 VDD vbline
VS4 VDD4 VDD 0
XU4 INP_A REF OUT4 VB4 VDD4 0 ota_wide
VO4 OUT4 REF 0

* load orientation: INP at VREF, INN tied to the output, which the drive swings
XVB5 VB5 VDD vbline
VS5 VDD5 VDD 0
XU5 REF OUT5 OUT5 VB5 VDD5 0 ota_narrow
VO5 OUT5 OUT_L 0
XVB6 VB6 VDD vbline
VS6 VDD6 VDD 0
XU6 REF OUT6 OUT6 VB6 VDD6 0 ota_wide
VO6 OUT6 OUT_L 0

* output currents as voltages for .noise (1 V per nA)
HN1 NO1 0 VO1 1e9
HN2 NO2 0 VO2 1e9
HN3 NO3 0 VO3 1e9
HN4 NO4 0 VO4 1e9
HN5 NO5 0 VO5 1e9
HN6 NO6 0 VO6 1e9

.options method=gear reltol=1e-5 abstol=1e-15

.control
set num_threads=1

* gm against differential input, swept outward from 0 in 5 mV steps
* Each sweep starts from the quiet operating point: a sweep that starts at
* -450 mV can fail its first point and carry a wrong solution for several steps.
foreach sign 1 -1
  let h = 0.005 * $sign
  let stop = 90*h
  dc VD 0 $&stop $&h
  set side = p
  if h lt 0
    set side = m
  end
  let vd = v(vd)
  let expected = h*vector(length(vd))
  let error = vecmax(abs(vd - expected))
  if error gt 1e-6
    echo ERROR: the $side sweep left its source values, figures withheld
  else
    foreach k 1 2 3 4 5 6
      if $k eq 1
        set u = narrow_sym
      end
      if $k eq 2
        set u = narrow_asym
      end
      if $k eq 3
        set u = wide_sym
      end
      if $k eq 4
        set u = wide_asym
      end
      if $k eq 5
        set u = narrow_load
      end
      if $k eq 6
        set u = wide_load
      end
      let iout = i(VO$k)
      let g0 = abs((4*iout[1] - 3*iout[0] - iout[2]) / (2*h))
      let f50 = abs((iout[11] - iout[9]) / (2*h)) / g0
      let f60 = abs((iout[13] - iout[11]) / (2*h)) / g0
      let f200 = abs((iout[41] - iout[39]) / (2*h)) / g0
      let f400 = abs((iout[81] - iout[79]) / (2*h)) / g0
      if h gt 0
        echo {$u}_gm0 = $&g0
      end
      echo {$u}_flat_{$side}050 = $&f50
      echo {$u}_flat_{$side}060 = $&f60
      echo {$u}_flat_{$side}200 = $&f200
      echo {$u}_flat_{$side}400 = $&f400
    end
  end
  destroy all
end

* HD2 and HD3 of the output current over the second 120 Hz period
foreach amp 50 200 400
  let peak = $amp/1000
  alter @VD[sin] = [ 0 $&peak 120 ]
  tran 10.41667u 16.66667m 0 10.41667u
  linearize i(VO1) i(VO2) i(VO3) i(VO4) i(VO5) i(VO6)
  let t = time
  let w = 2*pi*120
  let sel = (t ge 1/120 - 1u) and (t lt 2/120 - 5u)
  foreach k 1 2 3 4 5 6
    if $k eq 1
      set u = narrow_sym
    end
    if $k eq 2
      set u = narrow_asym
    end
    if $k eq 3
      set u = wide_sym
    end
    if $k eq 4
      set u = wide_asym
    end
    if $k eq 5
      set u = narrow_load
    end
    if $k eq 6
      set u = wide_load
    end
    let y = i(VO$k) * sel
    let a1 = mean(y*sin(w*t))
    let b1 = mean(y*cos(w*t))
    let a2 = mean(y*sin(2*w*t))
    let b2 = mean(y*cos(2*w*t))
    let a3 = mean(y*sin(3*w*t))
    let b3 = mean(y*cos(3*w*t))
    let h1 = sqrt(a1*a1 + b1*b1)
    let hd2 = 100*sqrt(a2*a2 + b2*b2)/h1
    let hd3 = 100*sqrt(a3*a3 + b3*b3)/h1
    let count = mean(sel) * length(sel)
    echo {$u}_hd2_pct_$amp = $&hd2
    echo {$u}_hd3_pct_$amp = $&hd3
  end
  echo samples_per_period_$amp = $&count
  destroy all
end

* input-referred noise density at 120 Hz
foreach k 1 2 3 4 5 6
  if $k eq 1
    set u = narrow_sym
  end
  if $k eq 2
    set u = narrow_asym
  end
  if $k eq 3
    set u = wide_sym
  end
  if $k eq 4
    set u = wide_asym
  end
  if $k eq 5
    set u = narrow_load
  end
  if $k eq 6
    set u = wide_load
  end
  noise v(NO$k) VD lin 1 120 120
  let vn = mean(inoise_spectrum)
  echo {$u}_vn120 = $&vn
  destroy all
end

* idle supply current, mean over the last 50 ms of a quiet transient
alter @VD[sin] = [ 0 0 120 ]
tran 100u 100m 0 1m
meas tran idd_narrow avg i(VS1) from=50m to=100m
meas tran idd_wide avg i(VS3) from=50m to=100m
let inarrow = -idd_narrow
let iwide = -idd_wide
echo narrow_idd = $&inarrow
echo wide_idd = $&iwide
.endc
.end
