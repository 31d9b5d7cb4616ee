* Biquad bandpass: the core with its capacitor arrays

.include bpf_core.spice

.subckt bpf IN BP LP VREF IREF VDD VSS

XCORE IN BP LP VREF IREF VDD VSS bpf_core

* C1 = 5 Cu on BP
* Cu is two plates of 68 um, 13.9 pF, so f0 = gm / (Cu sqrt 30) is 120 Hz at 57 nS.
* Stage A's input gates put 9.4 pF on BP, so C1's plates are cut to 63.2 um (60 pF).
* Bottom plates go to VREF to keep their substrate capacitance off the signal.
XC1A BP VREF cap_cmim w=63.2u l=63.2u
XC1B BP VREF cap_cmim w=63.2u l=63.2u
XC1C BP VREF cap_cmim w=63.2u l=63.2u
XC1D BP VREF cap_cmim w=63.2u l=63.2u
XC1E BP VREF cap_cmim w=63.2u l=63.2u
XC1F BP VREF cap_cmim w=63.2u l=63.2u
XC1G BP VREF cap_cmim w=63.2u l=63.2u
XC1H BP VREF cap_cmim w=63.2u l=63.2u
XC1I BP VREF cap_cmim w=63.2u l=63.2u
XC1J BP VREF cap_cmim w=63.2u l=63.2u

* C2 = 6 Cu on LP
XC2A LP VREF cap_cmim w=68u l=68u
XC2B LP VREF cap_cmim w=68u l=68u
XC2C LP VREF cap_cmim w=68u l=68u
XC2D LP VREF cap_cmim w=68u l=68u
XC2E LP VREF cap_cmim w=68u l=68u
XC2F LP VREF cap_cmim w=68u l=68u
XC2G LP VREF cap_cmim w=68u l=68u
XC2H LP VREF cap_cmim w=68u l=68u
XC2I LP VREF cap_cmim w=68u l=68u
XC2J LP VREF cap_cmim w=68u l=68u
XC2K LP VREF cap_cmim w=68u l=68u
XC2L LP VREF cap_cmim w=68u l=68u

* wire loads
XWI IN VSS cparasitic c=20f
XWB BP VSS cparasitic c=100f    ; runs across the capacitor array
XWL LP VSS cparasitic c=100f
XWR IREF VSS cparasitic c=20f

.ends bpf
