* Andelo comparator: trip at VTH, release below it, logic output on DET

.subckt cmp IN VTH DET RANGE RANGEB IREF VDD VSS

* bias line, 10 nA a device
XBD1 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u
XBD2 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u

* first stage tail, 10 nA
XT TAIL IREF VDD VDD sg13_hv_pmos w=2u l=10u

* input pair, 2 parallel 10/10 a side (200 um2, 0.32 mV sigma)
XPI1 X IN TAIL VDD sg13_hv_pmos w=10u l=10u
XPI2 X IN TAIL VDD sg13_hv_pmos w=10u l=10u
XPT1 D VTH TAIL VDD sg13_hv_pmos w=10u l=10u
XPT2 D VTH TAIL VDD sg13_hv_pmos w=10u l=10u

* mirror load, 2x2 of 10/10 a side (400 um2, 0.35 mV sigma)
XND1 D D ND1 VSS sg13_hv_nmos w=10u l=10u
XND2 ND1 D VSS VSS sg13_hv_nmos w=10u l=10u
XND3 D D ND2 VSS sg13_hv_nmos w=10u l=10u
XND4 ND2 D VSS VSS sg13_hv_nmos w=10u l=10u
XNX1 X D NX1 VSS sg13_hv_nmos w=10u l=10u
XNX2 NX1 D VSS VSS sg13_hv_nmos w=10u l=10u
XNX3 X D NX2 VSS sg13_hv_nmos w=10u l=10u
XNX4 NX2 D VSS VSS sg13_hv_nmos w=10u l=10u

* hysteresis: about 1.5 nA steered into the diode arm while DET is high, so release sits below VTH
* While DET is low the current is steered to VSS, so the arm switch never has a floating source.
XHS HYS IREF VDD VDD sg13_hv_pmos w=1.5u l=100u
XHW D FIRST HYS HYS sg13_hv_pmos w=1u l=2u
XHD VSS DET HYS HYS sg13_hv_pmos w=1u l=2u

* first stage output: 96 fF slows the regenerative edge of the hysteresis loop to a few us, so the
* transient can follow it (ngspice stalled at each DET edge without it)
XCX X VSS cap_cmim w=8u l=8u

* second stage: twice the mirror's W/L against twice its current, for no systematic offset
XS2 Y X VSS VSS sg13_hv_nmos w=10u l=5u
XL2 Y IREF VDD VDD sg13_hv_pmos w=2u l=10u

* output inverters; long channels keep the crowbar current of slow edges small
XI1N FIRST Y VSS VSS sg13_hv_nmos w=0.45u l=4u
XI1P FIRST Y VDD VDD sg13_hv_pmos w=0.45u l=2u
XI2N DET FIRST VSS VSS sg13_hv_nmos w=1u l=0.5u
XI2P DET FIRST VDD VDD sg13_hv_pmos w=2u l=0.5u
XPY Y VSS cparasitic c=10f
XPF FIRST VSS cparasitic c=10f

* range inverter
XRN RANGEB RANGE VSS VSS sg13_hv_nmos w=1u l=0.5u
XRP RANGEB RANGE VDD VDD sg13_hv_pmos w=2u l=0.5u

.ends cmp
