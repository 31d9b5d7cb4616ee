* Andelo comparator: trip at VTH, release below it, logic output on DET

.subckt cmp IN VTH DET RANGE RANGEB IREF VDD VSS

* bias line, 8 units of 2.5 nA
XBD1 IREF IREF VDD VDD sg13_hv_pmos w=1u l=10u
XBD2 IREF IREF VDD VDD sg13_hv_pmos w=1u l=10u
XBD3 IREF IREF VDD VDD sg13_hv_pmos w=1u l=10u
XBD4 IREF IREF VDD VDD sg13_hv_pmos w=1u l=10u
XBD5 IREF IREF VDD VDD sg13_hv_pmos w=1u l=10u
XBD6 IREF IREF VDD VDD sg13_hv_pmos w=1u l=10u
XBD7 IREF IREF VDD VDD sg13_hv_pmos w=1u l=10u
XBD8 IREF IREF VDD VDD sg13_hv_pmos w=1u l=10u

* first stage tail, 4 units
XT1 TAIL IREF VDD VDD sg13_hv_pmos w=1u l=10u
XT2 TAIL IREF VDD VDD sg13_hv_pmos w=1u l=10u
XT3 TAIL IREF VDD VDD sg13_hv_pmos w=1u l=10u
XT4 TAIL IREF VDD VDD sg13_hv_pmos w=1u l=10u

* input pair, 2 parallel 10/10 a side (200 um2, 0.32 mV sigma)
XPI1 X IN TAIL VDD sg13_hv_pmos w=10u l=10u
XPI2 X IN TAIL VDD sg13_hv_pmos w=10u l=10u
XPT1 D VTH TAIL VDD sg13_hv_pmos w=10u l=10u
XPT2 D VTH TAIL VDD sg13_hv_pmos w=10u l=10u

* load, 8 units of 5/10 a side (400 um2, 0.35 mV sigma)
* One unit on the X side is a diode like the D side's, so X settles within about 60 mV of D
* instead of slewing to a rail, and the first stage has a gain near 8.
XND1 D D VSS VSS sg13_hv_nmos w=5u l=10u
XND2 D D VSS VSS sg13_hv_nmos w=5u l=10u
XND3 D D VSS VSS sg13_hv_nmos w=5u l=10u
XND4 D D VSS VSS sg13_hv_nmos w=5u l=10u
XND5 D D VSS VSS sg13_hv_nmos w=5u l=10u
XND6 D D VSS VSS sg13_hv_nmos w=5u l=10u
XND7 D D VSS VSS sg13_hv_nmos w=5u l=10u
XND8 D D VSS VSS sg13_hv_nmos w=5u l=10u
XNX1 X D VSS VSS sg13_hv_nmos w=5u l=10u
XNX2 X D VSS VSS sg13_hv_nmos w=5u l=10u
XNX3 X D VSS VSS sg13_hv_nmos w=5u l=10u
XNX4 X D VSS VSS sg13_hv_nmos w=5u l=10u
XNX5 X D VSS VSS sg13_hv_nmos w=5u l=10u
XNX6 X D VSS VSS sg13_hv_nmos w=5u l=10u
XNX7 X D VSS VSS sg13_hv_nmos w=5u l=10u
XNX8 X X VSS VSS sg13_hv_nmos w=5u l=10u

* hysteresis: about 1 nA into the diode side once Y has risen past VTH, so release sits below VTH
* The current is steered by a pair on Y and VTH instead of by the logic outputs, so the loop holds
* no rail-to-rail gate and the current is never switched off.
XHS HYS IREF VDD VDD sg13_hv_pmos w=1u l=27u
XHW D VTH HYS VDD sg13_hv_pmos w=2u l=10u
XHD VSS Y HYS VDD sg13_hv_pmos w=2u l=10u

* second stage, 2.5 nA: four load units at the D side's current density against one bias unit,
* so the stage trips at X = D and its offset is divided by the first stage's gain
XS1 Y X VSS VSS sg13_hv_nmos w=5u l=10u
XS2 Y X VSS VSS sg13_hv_nmos w=5u l=10u
XS3 Y X VSS VSS sg13_hv_nmos w=5u l=10u
XS4 Y X VSS VSS sg13_hv_nmos w=5u l=10u
XL2 Y IREF VDD VDD sg13_hv_pmos w=1u l=10u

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
