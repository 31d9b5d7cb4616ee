* Andelo comparator: trip and release on a slow ramp, trip for a beat-shaped excursion
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/cmp.spice
.param peak=0

VDD VDD 0 DC {vdd} PWL(0 0 100u {vdd})
VREFS VREFS 0 DC {vdd/2} PWL(0 0 100u {vdd/2})
RREF VREFS VREF 10k
CREF VREF 0 1n
VTHS VTH VREF {dth}
ICMP IREF 0 DC {ibias} PWL(0 0 100u 0 200u {ibias})
VRANGE RANGE 0 {vdd}
XCMP IN VTH DET RANGE RANGEB IREF VDD 0 cmp
CDET DET 0 100f

* input, from VREF: a triangle rising 2 ms to {peak} and falling 2 ms, then a slow ramp from
* VTH - 6 mV to VTH + 6 mV and back to VTH - 12 mV at 0.1 mV/ms
VTRI TRI VREF PWL(0 0 5m 0 7m {peak} 9m 0)
VSLOW IN TRI PWL(0 0 15m 0 18m {dth-6m} 138m {dth+6m} 143m {dth+6m} 323m {dth-12m} 328m 0)

.options method=gear reltol=1e-4 cshunt=1e-15

.control
set num_threads=1
save in vref vth vdd det i(vdd)
tran 20u 326m 0 100u uic
set failed = 0
let finish = time[length(time)-1]
if finish < 325.9m
  echo "cmp: the slow-ramp transient stopped at $&finish s"
  set failed = 1
end
let half = v(vdd)[0]/2
let over = v(in) - v(vth)
meas tran t_trip when v(det)=half rise=1 from=15m
meas tran t_release when v(det)=half fall=1 from=15m
meas tran v_trip find over at=t_trip
meas tran v_release find over at=t_release
let trip_mv = v_trip*1e3
let release_mv = v_release*1e3
let hysteresis_mv = trip_mv - release_mv
if $failed = 0
  echo "trip_mv = $&trip_mv"
  echo "release_mv = $&release_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
end
meas tran idd_low avg i(vdd) from=12m to=15m
meas tran idd_high avg i(vdd) from=139m to=142m
let idd_low_na = -idd_low*1e9
let idd_high_na = -idd_high*1e9
if $failed = 0
  echo "idd_low_na = $&idd_low_na"
  echo "idd_high_na = $&idd_high_na"
end

* bisection on the triangle's peak, between the slow trip and 8 mV above it
let dth = mean(v(vth) - v(vref))
let bottom = v_trip + dth
let top = bottom + 8m
set dth = "$&dth"
set half = "$&half"
set lower = "$&bottom"
set upper = "$&top"
set trip_mv = "$&trip_mv"
repeat 10
  let mid = ($lower + $upper)/2
  set middle = "$&mid"
  alterparam peak = $middle
  reset
  save det
  tran 20u 12m 0 20u uic
  let finish = time[length(time)-1]
  if finish < 11.9m
    echo "cmp: a bisection transient stopped at $&finish s"
    set failed = 1
  end
  meas tran det_max max v(det) from=4m to=12m
  if det_max > $half
    set upper = "$middle"
  else
    set lower = "$middle"
  end
end
let dyn_trip_mv = ($upper - $dth)*1e3
let dyn_error_mv = abs(dyn_trip_mv - $trip_mv)
* a stopped transient leaves the last measure's value behind, so no figure is printed after one
if $failed = 0
  echo "dyn_trip_mv = $&dyn_trip_mv"
  echo "dyn_error_mv = $&dyn_error_mv"
end
.endc
.end
