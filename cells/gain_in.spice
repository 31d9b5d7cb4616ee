* Input stage: 5 V/V by unit count

.subckt gain_in ELP ELN OUT VREF IREF VDD VSS

* EMI filter
XRP ELP INP VSS rhigh w=1u l=68u    ; 100 kOhm, a low-pass with the input gates
XRN ELN INN VSS rhigh w=1u l=68u

* tail bias
XB1 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u    ; tail size, so each unit's tails share IREF
XB2 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u

* input units
XI1 INP INN OUT IREF VDD VSS ota_narrow
XI2 INP INN OUT IREF VDD VSS ota_narrow
XI3 INP INN OUT IREF VDD VSS ota_narrow
XI4 INP INN OUT IREF VDD VSS ota_narrow
XI5 INP INN OUT IREF VDD VSS ota_narrow

* load unit, 1/gm to VREF
XL VREF OUT OUT IREF VDD VSS ota_narrow

* band limit, 15 pF
* The load loop crosses over at gm/C: with only the filter's gate on OUT it sits near 25 kHz, past
* the units' mirror poles. 15 pF brings it near 1.2 kHz, and costs 0.5% of gain at 120 Hz.
XCO1 OUT VREF cap_cmim w=70.7u l=70.7u
XCO2 OUT VREF cap_cmim w=70.7u l=70.7u

* wire loads
XWP INP VSS cparasitic c=20f
XWN INN VSS cparasitic c=20f
XWO OUT VSS cparasitic c=40f    ; includes the run to the filter
XWB IREF VSS cparasitic c=30f

.ends gain_in
