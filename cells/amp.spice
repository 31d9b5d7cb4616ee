* Andelo amplifier: two unit-ratio stages, each with its own DC servo

.subckt amp IN AOUT RANGE RANGEB VREF IREF ISRVA ISRVB VDD VSS

* tail bias line, 7.5 nA a tail
XBD1 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u
XBD2 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u

* stage A inputs, 5 narrow units
XA1 IN VREF OA IREF VDD VSS ota_narrow
XA2 IN VREF OA IREF VDD VSS ota_narrow
XA3 IN VREF OA IREF VDD VSS ota_narrow
XA4 IN VREF OA IREF VDD VSS ota_narrow
XA5 IN VREF OA IREF VDD VSS ota_narrow

* stage A load on VREF, and servo A's injection unit from SA
* The load's input is VREF rather than SA: a gate on SA whose channel follows OA would feed
* OA back into the servo node and raise the gain.
XAL1 VREF OA OA IREF VDD VSS ota_narrow
XAI SA VREF OA IREF VDD VSS ota_narrow

* low-range load slices, 3 units on their own VB line
XAL2 VREF OA OA VBX VDD VSS ota_narrow
XAL3 VREF OA OA VBX VDD VSS ota_narrow
XAL4 VREF OA OA VBX VDD VSS ota_narrow

* VB line of the slices: a copy of IREF through an NMOS mirror, switched at the copy
* The slices get a diode of their own so that switching them never moves the shared VB line.
XXC1 XC IREF VDD VDD sg13_hv_pmos w=2u l=10u
XXC2 XC IREF VDD VDD sg13_hv_pmos w=2u l=10u
XXS XN RANGE XC VDD sg13_hv_pmos w=1u l=1u
XXN1 XN XN VSS VSS sg13_hv_nmos w=2u l=20u
XXN2 VBX XN VSS VSS sg13_hv_nmos w=2u l=20u
XXD1 VBX VBX VDD VDD sg13_hv_pmos w=2u l=10u
XXD2 VBX VBX VDD VDD sg13_hv_pmos w=2u l=10u
XXU VBX RANGEB VDD VDD sg13_hv_pmos w=1u l=1u

* OA band limit with the load's gm, 30 pF
XCOA1 OA VREF cap_cmim w=70.7u l=70.7u
XCOA2 OA VREF cap_cmim w=70.7u l=70.7u
XCOA3 OA VREF cap_cmim w=70.7u l=70.7u
XCOA4 OA VREF cap_cmim w=70.7u l=70.7u
XPOA OA VSS cparasitic c=20f

* servo A tail: 1 unit, 4 in the low range so that the servo's corner follows the load
XSAD ISRVA ISRVA VDD VDD sg13_hv_pmos w=4u l=20u
XSAT1 SAT ISRVA VDD VDD sg13_hv_pmos w=4u l=20u
XSAT2 SATX ISRVA VDD VDD sg13_hv_pmos w=4u l=20u
XSAT3 SATX ISRVA VDD VDD sg13_hv_pmos w=4u l=20u
XSAT4 SATX ISRVA VDD VDD sg13_hv_pmos w=4u l=20u
XSAS SAT RANGE SATX VDD sg13_hv_pmos w=1u l=1u

* servo A pair and mirror; OA on the output side, so SA falls when OA rises
* The mirror is short: on 20 pA its pole must stay well above 120 Hz, since the lag it gives
* the servo's 120 Hz ripple on SA comes back into OA in phase and raises the gain.
XSAP1 SAD VREF SAT SAT sg13_hv_pmos w=4u l=20u
XSAP2 SA OA SAT SAT sg13_hv_pmos w=4u l=20u
XSAN1 SAD SAD VSS VSS sg13_hv_nmos w=2u l=5u
XSAN2 SA SAD VSS VSS sg13_hv_nmos w=2u l=5u

* servo A capacitor, 7.5 pF with its lower plate on VREF: 5 Hz at 20 pA
XCSA1 SA VREF cap_cmim w=50u l=50u
XCSA2 SA VREF cap_cmim w=50u l=50u
XPSA SA VSS cparasitic c=20f

* stage B inputs, 8 wide units
XB1 OA VREF AOUT IREF VDD VSS ota_wide
XB2 OA VREF AOUT IREF VDD VSS ota_wide
XB3 OA VREF AOUT IREF VDD VSS ota_wide
XB4 OA VREF AOUT IREF VDD VSS ota_wide
XB5 OA VREF AOUT IREF VDD VSS ota_wide
XB6 OA VREF AOUT IREF VDD VSS ota_wide
XB7 OA VREF AOUT IREF VDD VSS ota_wide
XB8 OA VREF AOUT IREF VDD VSS ota_wide

* stage B load on VREF, and servo B's injection unit from SB
XBL VREF AOUT AOUT IREF VDD VSS ota_wide
XBI SB VREF AOUT IREF VDD VSS ota_wide

* AOUT band limit with the load's gm, 7 pF
XCAO1 AOUT VREF cap_cmim w=68.3u l=68.3u
XPAO AOUT VSS cparasitic c=20f

* servo B tail
XSBD ISRVB ISRVB VDD VDD sg13_hv_pmos w=4u l=20u
XSBT SBT ISRVB VDD VDD sg13_hv_pmos w=4u l=20u

* servo B pair, 2x2 of 10/10 each side (400 um2): sets AOUT rest
XSBP1A SBT VREF SBP1 SBT sg13_hv_pmos w=10u l=10u
XSBP1B SBP1 VREF SBD SBT sg13_hv_pmos w=10u l=10u
XSBP1C SBT VREF SBP2 SBT sg13_hv_pmos w=10u l=10u
XSBP1D SBP2 VREF SBD SBT sg13_hv_pmos w=10u l=10u
XSBP2A SBT AOUT SBP3 SBT sg13_hv_pmos w=10u l=10u
XSBP2B SBP3 AOUT SB SBT sg13_hv_pmos w=10u l=10u
XSBP2C SBT AOUT SBP4 SBT sg13_hv_pmos w=10u l=10u
XSBP2D SBP4 AOUT SB SBT sg13_hv_pmos w=10u l=10u

* servo B mirror, 2x2 of 10/25 each side (1000 um2)
XSBN1A SBD SBD SBN1 VSS sg13_hv_nmos w=10u l=25u
XSBN1B SBN1 SBD VSS VSS sg13_hv_nmos w=10u l=25u
XSBN1C SBD SBD SBN2 VSS sg13_hv_nmos w=10u l=25u
XSBN1D SBN2 SBD VSS VSS sg13_hv_nmos w=10u l=25u
XSBN2A SB SBD SBN3 VSS sg13_hv_nmos w=10u l=25u
XSBN2B SBN3 SBD VSS VSS sg13_hv_nmos w=10u l=25u
XSBN2C SB SBD SBN4 VSS sg13_hv_nmos w=10u l=25u
XSBN2D SBN4 SBD VSS VSS sg13_hv_nmos w=10u l=25u

* servo B leakage balance
* At 70 C the pair's VREF-side drains sit at the mirror diode's 0.1 to 0.3 V, so their drain
* edges leak about 1.6 pA from the tail's well into SBD (ff_hot), which the mirror copies out of
* SB: AOUT then rests 8.7 mV low. This off PMOS leaks the same edge current into SB at about the
* same reverse bias. Its width, 0.64 of the two drains' 20 um, was fitted over the corners.
XSBX SB VDD VDD VDD sg13_hv_pmos w=12.8u l=10u

* servo B capacitor, 7.5 pF with its lower plate on VREF
XCSB1 SB VREF cap_cmim w=50u l=50u
XCSB2 SB VREF cap_cmim w=50u l=50u
XPSB SB VSS cparasitic c=20f

.ends amp
