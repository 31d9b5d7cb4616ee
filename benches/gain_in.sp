gain_in: gain and input-referred noise of the input stage, loaded by the filter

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

* electrode, one differential source about VREF
* The source resistance is made noiseless, so the figures are the stage's own.
VIN DRIVE 0 dc 0 ac 1
EP SP VREF DRIVE 0 0.5
EN SN VREF DRIVE 0 -0.5
RSP SP ELP {rsrc/2} noisy=0
RSN SN ELN {rsrc/2} noisy=0

* block references
* Ideal sinks at the bias tree's ratios of IBIAS: 15, 7 and 15 nA of 20 nA.
IGAIN IGAIN 0 {0.75*ibias}
IBPF IBPF 0 {0.35*ibias}
IAMP IAMP 0 {0.75*ibias}

* input stage, loaded by the filter and stage A
XGAIN ELP ELN IN VREF IGAIN VDD VSS gain_in
XBPF IN BP LP VREF IBPF VDD VSS bpf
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

* gain at 120 Hz
ac lin 1 120 120
let gain = mag((v(IN) - v(VREF)) / (v(ELP) - v(ELN)))
print gain

* spot noise at 120 Hz, with each device's share
noise v(IN, VREF) VIN lin 1 120 120 1
setplot noise1
let vn_nv = inoise_spectrum * 1e9
let vn_rhigh_nv = onoise_n.xgain.xrp.nr1 * inoise_spectrum / onoise_spectrum * 1e9
print vn_nv
print vn_rhigh_nv

* 70 to 200 Hz at the stage's output
noise v(IN, VREF) VIN dec 100 70 200
let vn_uvrms = inoise_total * 1e6
print vn_uvrms
set stage = "$&vn_uvrms"

* 70 to 200 Hz through the filter
* The filter's share is what the chain adds to the stage, since the two are uncorrelated.
noise v(BP, VREF) VIN dec 100 70 200
let vn_chain_uvrms = inoise_total * 1e6
print vn_chain_uvrms
let filter_power = vn_chain_uvrms^2 - $stage^2
if filter_power > 0
  let vn_filter_uvrms = sqrt(filter_power)
  print vn_filter_uvrms
else
  echo "vn_filter_uvrms = failed, the chain is quieter than the stage"
end
.endc

.end
