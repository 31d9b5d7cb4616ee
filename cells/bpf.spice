* Biquad bandpass: the core with its capacitor arrays

.include bpf_core.spice

.subckt bpf IN BP LP VREF IREF VDD VSS

XCORE IN BP LP VREF IREF VDD VSS bpf_core

* C1 = 5 Cu on BP
* Cu is two plates of 67.4 um (13.6 pF), so f0 = gm / (Cu sqrt 30) is 116 Hz at gm 54 nS
* (the bench peaks at 118 Hz). Each plate stays under the kit's 5625 um2 per device.
* BP also carries 2.9 pF of unit inputs (stage A's 2.5 pF), and the units' mirror poles near
* 7 kHz lag 1.1 degrees at 120 Hz, which sharpens the loop. C1's plates are set from the bpf
* bench to 64.7 um for Q = 0.91.
* Bottom plates go to VREF to keep their substrate capacitance off the signal.
XC1A BP VREF cap_cmim w=64.7u l=64.7u
XC1B BP VREF cap_cmim w=64.7u l=64.7u
XC1C BP VREF cap_cmim w=64.7u l=64.7u
XC1D BP VREF cap_cmim w=64.7u l=64.7u
XC1E BP VREF cap_cmim w=64.7u l=64.7u
XC1F BP VREF cap_cmim w=64.7u l=64.7u
XC1G BP VREF cap_cmim w=64.7u l=64.7u
XC1H BP VREF cap_cmim w=64.7u l=64.7u
XC1I BP VREF cap_cmim w=64.7u l=64.7u
XC1J BP VREF cap_cmim w=64.7u l=64.7u

* C2 = 6 Cu on LP
XC2A LP VREF cap_cmim w=67.4u l=67.4u
XC2B LP VREF cap_cmim w=67.4u l=67.4u
XC2C LP VREF cap_cmim w=67.4u l=67.4u
XC2D LP VREF cap_cmim w=67.4u l=67.4u
XC2E LP VREF cap_cmim w=67.4u l=67.4u
XC2F LP VREF cap_cmim w=67.4u l=67.4u
XC2G LP VREF cap_cmim w=67.4u l=67.4u
XC2H LP VREF cap_cmim w=67.4u l=67.4u
XC2I LP VREF cap_cmim w=67.4u l=67.4u
XC2J LP VREF cap_cmim w=67.4u l=67.4u
XC2K LP VREF cap_cmim w=67.4u l=67.4u
XC2L LP VREF cap_cmim w=67.4u l=67.4u

* wire loads
XWI IN VSS cparasitic c=20f
XWB BP VSS cparasitic c=100f    ; runs across the capacitor array
XWL LP VSS cparasitic c=100f
XWR IREF VSS cparasitic c=20f

.ends bpf
