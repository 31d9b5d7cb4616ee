* Andelo amplifier: two OTA-ratio stages, each with its own DC servo

.subckt amp IN AOUT RANGE RANGEB VREF IREF ISRVA ISRVB VDD VSS

* tail bias line
XBD1 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u
XBD2 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u

* stage A bias line at four times the reference, for noise and for the pole on OA
XSC1 NB IREF VDD VDD sg13_hv_pmos w=2u l=10u
XSN0 NB NB VSS VSS sg13_hv_nmos w=2u l=10u
XSN1 VBA NB VSS VSS sg13_hv_nmos w=2u l=10u
XSN2 VBA NB VSS VSS sg13_hv_nmos w=2u l=10u
XSN3 VBA NB VSS VSS sg13_hv_nmos w=2u l=10u
XSN4 VBA NB VSS VSS sg13_hv_nmos w=2u l=10u
XSN5 VBA NB VSS VSS sg13_hv_nmos w=2u l=10u
XSN6 VBA NB VSS VSS sg13_hv_nmos w=2u l=10u
XSN7 VBA NB VSS VSS sg13_hv_nmos w=2u l=10u
XSN8 VBA NB VSS VSS sg13_hv_nmos w=2u l=10u
XBA1 VBA VBA VDD VDD sg13_hv_pmos w=2u l=10u
XBA2 VBA VBA VDD VDD sg13_hv_pmos w=2u l=10u

* stage A inputs, 5 units
XA1 IN VREF OA VBA VDD VSS ota_wide
XA2 IN VREF OA VBA VDD VSS ota_wide
XA3 IN VREF OA VBA VDD VSS ota_wide
XA4 IN VREF OA VBA VDD VSS ota_wide
XA5 IN VREF OA VBA VDD VSS ota_wide

* stage A load, referred to SA
XAL SA OA OA VBA VDD VSS ota_wide

* OA wiring
XPOA OA VSS cparasitic c=20f

* servo A tail
XSAD ISRVA ISRVA VDD VDD sg13_hv_pmos w=4u l=20u
XSAT SAT ISRVA VDD VDD sg13_hv_pmos w=4u l=20u

* servo A pair and mirror; OA on the output side, so SA falls when OA rises
XSAP1 SAD VREF SAT SAT sg13_hv_pmos w=4u l=20u
XSAP2 SA OA SAT SAT sg13_hv_pmos w=4u l=20u
XSAN1 SAD SAD VSS VSS sg13_hv_nmos w=4u l=20u
XSAN2 SA SAD VSS VSS sg13_hv_nmos w=4u l=20u

* servo A capacitor, lower plate on VREF
XCSA1 SA VREF cap_cmim w=57.7u l=57.7u
XCSA2 SA VREF cap_cmim w=57.7u l=57.7u
XPSA SA VSS cparasitic c=20f

* stage B inputs, 8 units
XB1 OA VREF AOUT IREF VDD VSS ota_wide
XB2 OA VREF AOUT IREF VDD VSS ota_wide
XB3 OA VREF AOUT IREF VDD VSS ota_wide
XB4 OA VREF AOUT IREF VDD VSS ota_wide
XB5 OA VREF AOUT IREF VDD VSS ota_wide
XB6 OA VREF AOUT IREF VDD VSS ota_wide
XB7 OA VREF AOUT IREF VDD VSS ota_wide
XB8 OA VREF AOUT IREF VDD VSS ota_wide

* stage B load, 1 unit always on and 3 for the low range
XBL1 SB AOUT AOUT IREF VDD VSS ota_wide
XBL2 SB AOUT AOUT VBX VDD VSS ota_wide
XBL3 SB AOUT AOUT VBX VDD VSS ota_wide
XBL4 SB AOUT AOUT VBX VDD VSS ota_wide

* range switch of the extra load tails
XRP VBX RANGEB VDD VDD sg13_hv_pmos w=1u l=1u
XRTN IREF RANGEB VBX VSS sg13_hv_nmos w=1u l=1u
XRTP IREF RANGE VBX VDD sg13_hv_pmos w=1u l=1u

* AOUT wiring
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

* servo B capacitor, lower plate on VREF
XCSB1 SB VREF cap_cmim w=57.7u l=57.7u
XCSB2 SB VREF cap_cmim w=57.7u l=57.7u
XPSB SB VSS cparasitic c=20f

.ends amp
