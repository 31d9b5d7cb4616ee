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

* servo B pair, one 5/160 a side (800 um2, 0.22 mV sigma)
* Both drains sit on NMOS diodes, so a 400 mV swing on AOUT never takes the conducting device
* out of saturation and the servo does not rectify it. The wells are on VDD: on the common
* source, their capacitance made that node slew behind AOUT and the servo rectified anyway.
* Every PMOS of servo B is one long device. A series string with its well on VDD starts with
* its inner nodes at 0 V, reverse biased under the well, and stayed off for 10 ms at power-up.
XSBP1 SBRL VREF SBT VDD sg13_hv_pmos w=5u l=160u
XSBP2 SBOL AOUT SBT VDD sg13_hv_pmos w=5u l=160u

* level shift under each drain, two diodes, unmatched
* At 70 C and ff the off device's gate-induced drain leakage grows steeply with its gate-drain
* voltage, which follows AOUT. Diode drops here lift both drains: one cut the servo's share of
* AOUT's mean shift under the sine from 3.3 to 1.4 mV, and a second took the amplifier's shift at
* ff_hot from 6.5 to 5.2 mV. Only the current matters, not the drop.
XSRL SBRL SBRL SBRM VSS sg13_hv_nmos w=2u l=20u
XSRL2 SBRM SBRM SBR VSS sg13_hv_nmos w=2u l=20u
XSOL SBOL SBOL SBOM VSS sg13_hv_nmos w=2u l=20u
XSOL2 SBOM SBOM SBO VSS sg13_hv_nmos w=2u l=20u

* VREF-side diode, copied as the sink from SB; 2/525 (1050 um2, 0.31 mV sigma)
* The mirrors are narrow so that drain leakage at 70 C stays far under the 10 pA a side. Their
* gates set servo B's mirror poles, and that lag is wanted: it holds back servo B's correction
* after an 8 mV beat until the filter's ringing has passed. Against 2/450 these lower AOUT's
* kick after the beat at ff_hot by 0.5 mV. Longer ones lower it further but take servo B's phase
* margin at ff_hot under 65 degrees (2/600: 62 degrees). Servo B's offset is about 0.6 mV sigma
* at AOUT.
XSRD SBR SBR VSS VSS sg13_hv_nmos w=2u l=525u
XSRK SB SBR VSS VSS sg13_hv_nmos w=2u l=525u

* AOUT-side diode, copied into the turnaround through a cascode on VREF
* Without the cascode XSOK's drain sat at SBU, about 2.3 V over its gate, and its gate-induced
* drain leakage at ff_hot ran through the turnaround into SB. The servo offset AOUT by 0.6 mV to
* cancel it, and since a 400 mV sine leaves the pair about a tenth of its small-signal gm, AOUT's
* mean under the sine moved some ten times as far. With the cascode the offset at ff_hot is
* 0.27 mV and the shift 3.6 mV.
XSOD SBO SBO VSS VSS sg13_hv_nmos w=2u l=525u
XSOK SBV SBO VSS VSS sg13_hv_nmos w=2u l=525u
XSOC SBU VREF SBV VSS sg13_hv_nmos w=1u l=10u

* PMOS turnaround, sourcing the AOUT side's current into SB; 2/225 (450 um2, 0.3 mV sigma)
XSUD SBU SBU VDD VDD sg13_hv_pmos w=2u l=225u
XSUK SB SBU VDD VDD sg13_hv_pmos w=2u l=225u

* servo B capacitor, 7.5 pF with its lower plate on VREF
XCSB1 SB VREF cap_cmim w=50u l=50u
XCSB2 SB VREF cap_cmim w=50u l=50u
XPSB SB VSS cparasitic c=20f

* start-up boost: both servo tails and servo B's two diodes, fading with FADE
* FADE starts at 0 V. The diode XFC charges it within a few 100 us to near a threshold under VDD
* and then ever more slowly, and each switch carries a fixed multiple of XFC's current (W/L 195
* times for servo A, 30 times for the others), so once under its limiter each boost falls as
* about 1/t. Once XFC's current falls under XFI's 20 pA, FADE rises at a steady rate and reaches
* VDD by 200 ms (ff_hot) to 400 ms (ss_cold); the boost then draws no current, and FADE's value
* after a settled power-up is its DC value, which the small-signal benches' nodesets rely on.
* Servo A is boosted hardest so that it follows the filter's power-up ringing rather than wind
* up on it. Servo B's diodes get their own boost because its VREF side carries no current while
* AOUT sits low at power-up: uncharged, that diode made servo B overshoot by 50 mV at 20 ms.
* The switches' gates (about 4000 um2) add to XCF. A boost that ended abruptly kicked AOUT by
* 12 to 19 mV; this one fades slower than the servos follow it, and AOUT drifts by up to 5 mV
* while it fades.
* The diode boosts are small switches, to keep their leakage out of servo B's diodes. Off, with
* 2.6 V from gate to drain, 15/60 switches there leaked 23 pA each at ff_hot (gate-induced drain
* leakage). The mirrors then ran on three times their current, servo B's correction after an
* 8 mV beat fell on the filter's ringing, and DET tripped a second time. A cascode on VREF under
* each switch took off a little more, but left a node between the two that only leakage defined,
* and Newton then lost mc's operating points. XCF2 stands in for the gate capacitance the small
* switches took off FADE.
XBLA BLA IREF VDD VDD sg13_hv_pmos w=1u l=5u
XBSA SAT FADE BLA VDD sg13_hv_pmos w=70u l=43u
XBLB BLB IREF VDD VDD sg13_hv_pmos w=0.5u l=100u
XBSB SBT FADE BLB VDD sg13_hv_pmos w=15u l=60u
XBLR BLR IREF VDD VDD sg13_hv_pmos w=0.5u l=31u
XBSR SBRL FADE BLR VDD sg13_hv_pmos w=0.5u l=2u
XBLO BLO IREF VDD VDD sg13_hv_pmos w=0.5u l=31u
XBSO SBOL FADE BLO VDD sg13_hv_pmos w=0.5u l=2u
XFC FADE FADE VDD VDD sg13_hv_pmos w=0.5u l=60u
XFI FADE ISRVB VDD VDD sg13_hv_pmos w=4u l=20u
XCF FADE VSS cap_cmim w=45u l=45u
XCF2 FADE VSS cap_cmim w=45u l=45u

.ends amp
