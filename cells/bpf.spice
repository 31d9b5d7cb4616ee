* Biquad bandpass: the core with its capacitor arrays

.include bpf_core.spice

.subckt bpf IN BP LP VREF IREF VDD VSS

XCORE IN BP LP VREF IREF VDD VSS bpf_core

* C1 = 5 Cu on BP
* Cu is two plates of 69.3 um (14.4 pF). With the drawn core, the bias tree and stage A's narrow
* inputs on BP, the bench peaked at 129 Hz with 67.4 um plates, so both arrays were scaled by
* 1.057 in area for a peak near 122 Hz. Each plate stays under the kit's 5625 um2 per device.
* BP also carries the unit inputs, and the units' mirror poles near 7 kHz lag about a degree at
* 120 Hz, which sharpens the loop, so C1's plates are 2.7% narrower than C2's for Q = 0.91.
* Bottom plates go to VREF to keep their substrate capacitance off the signal.
XC1A BP VREF cap_cmim w=66.5u l=66.5u
XC1B BP VREF cap_cmim w=66.5u l=66.5u
XC1C BP VREF cap_cmim w=66.5u l=66.5u
XC1D BP VREF cap_cmim w=66.5u l=66.5u
XC1E BP VREF cap_cmim w=66.5u l=66.5u
XC1F BP VREF cap_cmim w=66.5u l=66.5u
XC1G BP VREF cap_cmim w=66.5u l=66.5u
XC1H BP VREF cap_cmim w=66.5u l=66.5u
XC1I BP VREF cap_cmim w=66.5u l=66.5u
XC1J BP VREF cap_cmim w=66.5u l=66.5u

* C2 = 6 Cu on LP
XC2A LP VREF cap_cmim w=69.3u l=69.3u
XC2B LP VREF cap_cmim w=69.3u l=69.3u
XC2C LP VREF cap_cmim w=69.3u l=69.3u
XC2D LP VREF cap_cmim w=69.3u l=69.3u
XC2E LP VREF cap_cmim w=69.3u l=69.3u
XC2F LP VREF cap_cmim w=69.3u l=69.3u
XC2G LP VREF cap_cmim w=69.3u l=69.3u
XC2H LP VREF cap_cmim w=69.3u l=69.3u
XC2I LP VREF cap_cmim w=69.3u l=69.3u
XC2J LP VREF cap_cmim w=69.3u l=69.3u
XC2K LP VREF cap_cmim w=69.3u l=69.3u
XC2L LP VREF cap_cmim w=69.3u l=69.3u

* wire loads
XWI IN VSS cparasitic c=20f
XWB BP VSS cparasitic c=100f    ; runs across the capacitor array
XWL LP VSS cparasitic c=100f
XWR IREF VSS cparasitic c=20f

.ends bpf
