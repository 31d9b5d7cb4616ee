bpf: biquad corners, biased from IBIAS, driven by the input stage and loaded by the amplifier

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/units.spice
.include ../cells/gain_in.spice
.include ../cells/bpf.spice
.include ../cells/bias.spice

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

* the chain's stage A as the load on BP, high range, with servo A's node held at VREF
* The servos run on pA and leave the whole amplifier without an operating point that Newton can
* find, while stage A alone has one: its load refers OA to VREF.
XAB1 IAMP IAMP VDD VDD sg13_hv_pmos w=2u l=10u
XAB2 IAMP IAMP VDD VDD sg13_hv_pmos w=2u l=10u
XA1 BP VREF OA IAMP VDD VSS ota_narrow
XA2 BP VREF OA IAMP VDD VSS ota_narrow
XA3 BP VREF OA IAMP VDD VSS ota_narrow
XA4 BP VREF OA IAMP VDD VSS ota_narrow
XA5 BP VREF OA IAMP VDD VSS ota_narrow
XAL1 VREF OA OA IAMP VDD VSS ota_narrow
XAI VREF VREF OA IAMP VDD VSS ota_narrow
XCOA1 OA VREF cap_cmim w=70.7u l=70.7u
XCOA2 OA VREF cap_cmim w=70.7u l=70.7u
XCOA3 OA VREF cap_cmim w=70.7u l=70.7u
XCOA4 OA VREF cap_cmim w=70.7u l=70.7u

* the comparator's and the servos' reference sinks, fed as their blocks' diodes would
XCMPD ICMP ICMP VDD VDD sg13_hv_pmos w=2u l=10u
XSAD ISRVA ISRVA VDD VDD sg13_hv_pmos w=4u l=20u
XSBD ISRVB ISRVB VDD VDD sg13_hv_pmos w=4u l=20u

* wire loads between blocks, as in the chain
XWG IN VSS cparasitic c=30f
XWB BP VSS cparasitic c=30f

* KLU: Newton needs gmin stepping for this operating point, which took 150 s of CPU at tt with
* Sparse and takes 6 s with KLU, with the same corners to 0.01 mHz.
.options method=gear reltol=1e-4 klu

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

* the run's time in the log, for CI's sum per bench
.control
rusage totalcputime
.endc
.end
