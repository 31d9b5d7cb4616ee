* Bias tree: IBIAS into a PMOS diode, one NMOS reference sink per block, pA sinks for the servos.
* NMOS unit 1u/40u and PMOS unit 1u/20u, both near 5 nA a unit: long for matching and low DIBL,
* since the sinks sit at a block's VB line (near VDD - 0.9 V) while the diodes sit near 0.6 V.
.subckt bias IBIAS IGAIN IBPF IAMP ICMP ISRVA ISRVB VDD VSS

* input diode, 4 parallel: 5 nA a unit at 20 nA
XPB1 IBIAS IBIAS VDD VDD sg13_hv_pmos w=1u l=20u
XPB2 IBIAS IBIAS VDD VDD sg13_hv_pmos w=1u l=20u
XPB3 IBIAS IBIAS VDD VDD sg13_hv_pmos w=1u l=20u
XPB4 IBIAS IBIAS VDD VDD sg13_hv_pmos w=1u l=20u

* copy into the NMOS diode, 2 parallel: 10 nA
XPC1 NREF IBIAS VDD VDD sg13_hv_pmos w=1u l=20u
XPC2 NREF IBIAS VDD VDD sg13_hv_pmos w=1u l=20u

* NMOS diode, 2 parallel: 5 nA a unit
XND1 NREF NREF VSS VSS sg13_hv_nmos w=1u l=40u
XND2 NREF NREF VSS VSS sg13_hv_nmos w=1u l=40u

* gain_in reference, 3 units: 15 nA
XG1 IGAIN NREF VSS VSS sg13_hv_nmos w=1u l=40u
XG2 IGAIN NREF VSS VSS sg13_hv_nmos w=1u l=40u
XG3 IGAIN NREF VSS VSS sg13_hv_nmos w=1u l=40u

* bpf reference, 1 unit and two 5-series strings: 1.4 units, 7 nA
XF1 IBPF NREF VSS VSS sg13_hv_nmos w=1u l=40u
XF2a IBPF NREF F21 VSS sg13_hv_nmos w=1u l=40u
XF2b F21 NREF F22 VSS sg13_hv_nmos w=1u l=40u
XF2c F22 NREF F23 VSS sg13_hv_nmos w=1u l=40u
XF2d F23 NREF F24 VSS sg13_hv_nmos w=1u l=40u
XF2e F24 NREF VSS VSS sg13_hv_nmos w=1u l=40u
XF3a IBPF NREF F31 VSS sg13_hv_nmos w=1u l=40u
XF3b F31 NREF F32 VSS sg13_hv_nmos w=1u l=40u
XF3c F32 NREF F33 VSS sg13_hv_nmos w=1u l=40u
XF3d F33 NREF F34 VSS sg13_hv_nmos w=1u l=40u
XF3e F34 NREF VSS VSS sg13_hv_nmos w=1u l=40u

* amp reference, 3 units: 15 nA
XA1 IAMP NREF VSS VSS sg13_hv_nmos w=1u l=40u
XA2 IAMP NREF VSS VSS sg13_hv_nmos w=1u l=40u
XA3 IAMP NREF VSS VSS sg13_hv_nmos w=1u l=40u

* cmp reference, 4 units: 20 nA
XC1 ICMP NREF VSS VSS sg13_hv_nmos w=1u l=40u
XC2 ICMP NREF VSS VSS sg13_hv_nmos w=1u l=40u
XC3 ICMP NREF VSS VSS sg13_hv_nmos w=1u l=40u
XC4 ICMP NREF VSS VSS sg13_hv_nmos w=1u l=40u

* servo division, first step: an 8-series NMOS string, 1/8 unit, 625 pA, into a PMOS diode
* The NMOS strings share the substrate as their body, so a string of N is exactly one device
* of N times the length. PMOS strings with each well on its own source divide by about 5.8
* instead of 8, and with the wells on VDD their inner nodes float at power-up.
XS1a SP NREF S11 VSS sg13_hv_nmos w=1u l=40u
XS1b S11 NREF S12 VSS sg13_hv_nmos w=1u l=40u
XS1c S12 NREF S13 VSS sg13_hv_nmos w=1u l=40u
XS1d S13 NREF S14 VSS sg13_hv_nmos w=1u l=40u
XS1e S14 NREF S15 VSS sg13_hv_nmos w=1u l=40u
XS1f S15 NREF S16 VSS sg13_hv_nmos w=1u l=40u
XS1g S16 NREF S17 VSS sg13_hv_nmos w=1u l=40u
XS1h S17 NREF VSS VSS sg13_hv_nmos w=1u l=40u
XSP1 SP SP VDD VDD sg13_hv_pmos w=1u l=20u

* copy, 1:1
XSP2 SREF SP VDD VDD sg13_hv_pmos w=1u l=20u

* second step: diode of 4 parallel units against 8-series strings, 1/32, 19.5 pA
XSD1 SREF SREF VSS VSS sg13_hv_nmos w=1u l=40u
XSD2 SREF SREF VSS VSS sg13_hv_nmos w=1u l=40u
XSD3 SREF SREF VSS VSS sg13_hv_nmos w=1u l=40u
XSD4 SREF SREF VSS VSS sg13_hv_nmos w=1u l=40u
XSAa ISRVA SREF SA1 VSS sg13_hv_nmos w=1u l=40u
XSAb SA1 SREF SA2 VSS sg13_hv_nmos w=1u l=40u
XSAc SA2 SREF SA3 VSS sg13_hv_nmos w=1u l=40u
XSAd SA3 SREF SA4 VSS sg13_hv_nmos w=1u l=40u
XSAe SA4 SREF SA5 VSS sg13_hv_nmos w=1u l=40u
XSAf SA5 SREF SA6 VSS sg13_hv_nmos w=1u l=40u
XSAg SA6 SREF SA7 VSS sg13_hv_nmos w=1u l=40u
XSAh SA7 SREF VSS VSS sg13_hv_nmos w=1u l=40u
XSBa ISRVB SREF SB1 VSS sg13_hv_nmos w=1u l=40u
XSBb SB1 SREF SB2 VSS sg13_hv_nmos w=1u l=40u
XSBc SB2 SREF SB3 VSS sg13_hv_nmos w=1u l=40u
XSBd SB3 SREF SB4 VSS sg13_hv_nmos w=1u l=40u
XSBe SB4 SREF SB5 VSS sg13_hv_nmos w=1u l=40u
XSBf SB5 SREF SB6 VSS sg13_hv_nmos w=1u l=40u
XSBg SB6 SREF SB7 VSS sg13_hv_nmos w=1u l=40u
XSBh SB7 SREF VSS VSS sg13_hv_nmos w=1u l=40u
.ends bias
