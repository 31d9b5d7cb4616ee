* Andelo comparator: trip and release points, supply current, DET edges
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/cmp.spice
.param vdd=3.0 ibias=20n dth=0.014 rsrc=20k
.param ramp=0.024

* supplies and reference
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RREF VREFS VREF 10k
VTHS VTH VREF {dth}

* comparator reference as the bias block sinks it
ICMP IREF 0 {ibias}

* input: 0.1 mV/ms up through VTH, hold, then back down; slow enough that the first stage's
* slewing adds under 0.2 mV to either point
VIN IN VREF pwl(0 0 5m 0 245m {ramp} 255m {ramp} 495m 0 510m 0)

VRANGE RANGE 0 {vdd}
XCMP IN VTH DET RANGE RANGEB IREF VDD 0 cmp
CDET DET 0 100f

.options gmin=1e-15 abstol=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
save v(in) v(vref) det vdd rangeb i(vdd)
tran 50u 510m
let half = v(vdd)[0]/2
let vin_vref = v(in) - v(vref)
set threshold = $&half
meas tran t_trip when v(det)=half rise=1
meas tran t_release when v(det)=half fall=1
meas tran vin_trip find vin_vref at=t_trip
meas tran vin_release find vin_vref at=t_release
let trip = vin_trip*1e3
let release = vin_release*1e3
echo "trip_mv = $&trip"
echo "release_mv = $&release"
meas tran idd_low avg i(vdd) from=1m to=4m
meas tran idd_high avg i(vdd) from=247m to=253m
let idd_low_na = -idd_low*1e9
let idd_high_na = -idd_high*1e9
echo "idd_low_na = $&idd_low_na"
echo "idd_high_na = $&idd_high_na"
meas tran q_total integ i(vdd) from=0 to=510m
let idd_mean_na = -q_total/510m*1e9
echo "idd_mean_na = $&idd_mean_na"
meas tran rangeb_v find v(rangeb) at=1m
echo "rangeb_v = $&rangeb_v"
linearize det
let high = det gt $threshold
let points = length(high)
let rises = (high[1,points-1] - high[0,points-2]) gt 0
let det_rising_edges = mean(rises)*(points-1)
echo "det_rising_edges = $&det_rising_edges"
.endc
.end
