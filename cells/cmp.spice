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

* X clamps to D: a short excursion over VTH then moves X by 0.45 V from rest, not 1.9 V
XCU X X D VSS sg13_hv_nmos w=10u l=0.5u
XCL D D X VSS sg13_hv_nmos w=10u l=0.5u
XPX X VSS cparasitic c=10f

* hysteresis: under 2 nA steered into the diode arm once Y is above VTH
XHS HYS IREF VDD VDD sg13_hv_pmos w=1.5u l=90u
XHW D VTH HYS HYS sg13_hv_pmos w=1u l=2u
XHD VSS Y HYS HYS sg13_hv_pmos w=1u l=2u

* second stage, 2.5 nA: half the mirror's W/L against half its current, for no systematic offset.
* XYS sinks 0.25 nA, so XL2 never sits at zero current while Y is high.
XS2 Y X VSS VSS sg13_hv_nmos w=1u l=2u
XL2 Y IREF VDD VDD sg13_hv_pmos w=1u l=20u
XYS Y D VSS VSS sg13_hv_nmos w=1u l=20u
XPY Y VSS cparasitic c=10f

* output inverters; long channels keep the crowbar current of slow edges small
XI1N FIRST Y VSS VSS sg13_hv_nmos w=0.45u l=4u
XI1P FIRST Y VDD VDD sg13_hv_pmos w=0.45u l=2u
XI2N DET FIRST VSS VSS sg13_hv_nmos w=1u l=0.5u
XI2P DET FIRST VDD VDD sg13_hv_pmos w=2u l=0.5u
XPF FIRST VSS cparasitic c=10f

* range inverter
XRN RANGEB RANGE VSS VSS sg13_hv_nmos w=1u l=0.5u
XRP RANGEB RANGE VDD VDD sg13_hv_pmos w=2u l=0.5u

.ends cmp
