* Biquad core: the four filter units and their tail bias

.include units.spice

.subckt bpf_core IN BP LP VREF IREF VDD VSS

* tail bias
* tail size, so each unit's tails share IREF
XB1 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u
XB2 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u

* input
XG1 IN VREF BP IREF VDD VSS ota_narrow

* damping, 1/gm on BP
XG3 VREF BP BP IREF VDD VSS ota_narrow

* feedback from LP
XG2 VREF LP BP IREF VDD VSS ota_narrow

* integrator to LP
XG4 BP VREF LP IREF VDD VSS ota_narrow

.ends bpf_core
