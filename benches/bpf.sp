bpf: biquad corners, driven by the input stage and loaded by stage A

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/units.spice
.include ../cells/gain_in.spice
.include ../cells/bpf.spice

.param vdd=3.0 ibias=20n dth=0.014 rsrc=20k

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFS VREFS 0 {vdd/2}
RREF VREFS VREF 10k

* electrode, returned to VREF
VEP SP VREF dc 0 ac 0.5
VEN SN VREF dc 0 ac 0.5 180
RSP SP ELP {rsrc/2}
RSN SN ELN {rsrc/2}

* block references
* Ideal sinks at the bias tree's ratios of IBIAS: 15, 7 and 15 nA of 20 nA.
IGAIN IGAIN 0 {0.75*ibias}
IBPF IBPF 0 {0.35*ibias}
IAMP IAMP 0 {0.75*ibias}

* input stage and filter
XGAIN ELP ELN IN VREF IGAIN VDD VSS gain_in
XBPF IN BP LP VREF IBPF VDD VSS bpf

* stage A as the load
XA1 BP VREF SA IAMP VDD VSS ota_wide
XA2 BP VREF SA IAMP VDD VSS ota_wide
XA3 BP VREF SA IAMP VDD VSS ota_wide
XA4 BP VREF SA IAMP VDD VSS ota_wide
XA5 BP VREF SA IAMP VDD VSS ota_wide
XAL VREF SA SA IAMP VDD VSS ota_wide
XAB1 IAMP IAMP VDD VDD sg13_hv_pmos w=2u l=10u
XAB2 IAMP IAMP VDD VDD sg13_hv_pmos w=2u l=10u

.control
set num_threads=1
ac dec 200 10 1k

* BP against the filter's input
let response = (v(BP) - v(VREF)) / (v(IN) - v(VREF))
let response_db = db(response)
let below_peak_db = response_db - vecmax(response_db)
let slope = deriv(response_db)

* one pass, so a failed measure prints nothing
meas ac f_lo_hz when below_peak_db=-3.0103 rise=1
meas ac f_hi_hz when below_peak_db=-3.0103 fall=last
meas ac f_peak_hz when slope=0 cross=1
let peak_gain = vecmax(mag(response))
print peak_gain
.endc

.end
