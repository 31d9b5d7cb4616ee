bpf: biquad corners, biased from IBIAS, driven by the input stage and loaded by the amplifier

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/units.spice
.include ../cells/gain_in.spice
.include ../cells/bpf.spice
.include ../cells/bias.spice
.include ../cells/amp.spice

.param vdd=3.0 ibias=20n dth=0.014 rsrc=20k

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFS VREFS 0 {vdd/2}
RREF VREFS VREF 10k
CREF VREF 0 1n

* electrode, returned to VREF
VEP SP VREF dc 0 ac 0.5
VEN SN VREF dc 0 ac 0.5 180
RSP SP ELP {rsrc/2}
RSN SN ELN {rsrc/2}

* bias tree from IBIAS, as in the chain
IBIAS IBIAS 0 {ibias}
XBIAS IBIAS IGAIN IBPF IAMP ICMP ISRVA ISRVB VDD VSS bias

* input stage and filter
XGAIN ELP ELN IN VREF IGAIN VDD VSS gain_in
XBPF IN BP LP VREF IBPF VDD VSS bpf

* the chain's amplifier as the load on BP, high range
VRANGE RANGE 0 {vdd}
VRANGEB RANGEB 0 0
XAMP BP AOUT RANGE RANGEB VREF IAMP ISRVA ISRVB VDD VSS amp
CAOUT AOUT 0 0.5p

* the comparator's reference sink, fed as the comparator's bias diode would
XCMPD ICMP ICMP VDD VDD sg13_hv_pmos w=2u l=10u

* wire loads between blocks, as in the chain
XWG IN VSS cparasitic c=30f
XWB BP VSS cparasitic c=30f

.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15

.control
set num_threads=1

* The amplifier's servos run on pA and Newton finds no operating point: it is the end of a
* 150 ms transient from 0 V.
optran 0 0 0 100u 150m 0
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
