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

* chgtol is 0.1 fC, as in the chain decks: with ngspice's 10 fC a bisection run with the chain's
* shunt stopped at its trip (8.2 ms, tt). The 1 fF figures are the same with either.
.options method=gear reltol=1e-4 cshunt=1e-15 chgtol=1e-16

.control
set num_threads=1
set failed = 0

* Every figure twice: with a wire's 1 fF from every node to ground (the rows), then with the
* chain transients' shunt (benches/channel.spice). Each run starts from a fresh circuit, and a
* reset restores the deck's 1 fF, so every reset is followed by an alter of each of ngspice's
* shunt capacitors capacNshunt. ngspice reports the bench's node count at parse time
* ("Option cshunt: 20 capacitors").
set nodes = 20
let results = vector(12)
let pass = 0
foreach shunt 1e-15 2e-14
  reset
  let node = 1
  while node le $nodes
    set name = "capac$&node"
    alter @{$name}shunt[capacitance] = $shunt
    let node = node + 1
  end
  save in vref vth vdd det i(vdd)
  tran 20u 326m 0 100u uic
  let finish = time[length(time)-1]
  if finish < 325.9m
    echo "cmp: the slow-ramp transient stopped at $&finish s with $shunt F a node"
    set failed = 1
  end
  let half = v(vdd)[0]/2
  let dth = mean(v(vth) - v(vref))
  let over = v(in) - v(vth)
  meas tran t_trip when v(det)=half rise=1 from=15m
  meas tran t_release when v(det)=half fall=1 from=15m
  meas tran v_trip find over at=t_trip
  meas tran v_release find over at=t_release
  meas tran idd_low avg i(vdd) from=12m to=15m
  meas tran idd_high avg i(vdd) from=139m to=142m
  let results[6*pass] = v_trip*1e3
  let results[6*pass+1] = v_release*1e3
  let results[6*pass+3] = -idd_low*1e9
  let results[6*pass+4] = -idd_high*1e9

  * bisection on the triangle's peak above VTH, between the slow trip and 8 mV above it;
  * the vectors above belong to the slow-ramp run, so the loop carries them as variables
  set half = "$&half"
  set dth = "$&dth"
  set lower = "$&v_trip"
  let top = v_trip + 8m
  set upper = "$&top"
  repeat 10
    let mid = ($lower + $upper)/2
    set middle = "$&mid"
    let peak = mid + $dth
    set peak = "$&peak"
    reset
    let node = 1
    while node le $nodes
      set name = "capac$&node"
      alter @{$name}shunt[capacitance] = $shunt
      let node = node + 1
    end
    alter @vtri[pwl] = [ 0 0 5m 0 7m $peak 9m 0 ]
    save det
    tran 20u 12m 0 20u uic
    let finish = time[length(time)-1]
    if finish < 11.9m
      echo "cmp: a bisection transient stopped at $&finish s with $shunt F a node"
      set failed = 1
    end
    meas tran det_max max v(det) from=4m to=12m
    if det_max > $half
      set upper = "$middle"
    else
      set lower = "$middle"
    end
  end
  let results[6*pass+2] = $upper*1e3
  let pass = pass + 1
end

let trip_mv = results[0]
let release_mv = results[1]
let hysteresis_mv = trip_mv - release_mv
let dyn_trip_mv = results[2]
let dyn_error_mv = abs(dyn_trip_mv - trip_mv)
let idd_low_na = results[3]
let idd_high_na = results[4]
let shunted_trip_mv = results[6]
let shunted_release_mv = results[7]
let shunted_dyn_trip_mv = results[8]
let shunt_shift_mv = vecmax(abs(results[6,8] - results[0,2]))
let shunted_hysteresis_mv = shunted_trip_mv - shunted_release_mv
* a stopped transient leaves the last measure's value behind, so no figure is printed after one
if $failed = 0
  echo "trip_mv = $&trip_mv"
  echo "release_mv = $&release_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "dyn_trip_mv = $&dyn_trip_mv"
  echo "dyn_error_mv = $&dyn_error_mv"
  echo "idd_low_na = $&idd_low_na"
  echo "idd_high_na = $&idd_high_na"
  echo "shunted_trip_mv = $&shunted_trip_mv"
  echo "shunted_release_mv = $&shunted_release_mv"
  echo "shunted_dyn_trip_mv = $&shunted_dyn_trip_mv"
  echo "shunted_hysteresis_mv = $&shunted_hysteresis_mv"
  echo "shunt_shift_mv = $&shunt_shift_mv"
end
.endc

* the run's time in the log, for CI's sum per bench
.control
rusage totalcputime
.endc
.end
