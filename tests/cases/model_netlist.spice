* two-stage cell for the model's netlist counting
.subckt stage IN OUT VREF VB VDD VSS
XI1 IN VREF OUT VB VDD VSS ota_narrow
XI2 IN VREF OUT VB VDD VSS ota_narrow
XI3 IN VREF OUT VB VDD VSS ota_narrow
XL1 VREF OUT OUT VB VDD VSS ota_narrow    ; load
XL2 VREF OUT OUT VBX VDD VSS
+ ota_narrow
XC1 OUT VREF cap_cmim w=10u l=20u
XC2 OUT VREF cap_cmim w=10u
+ l=10u
XP OUT VSS cparasitic c=20f
.ends stage

.subckt top IN OUT VREF VB VDD VSS
XS IN MID VREF VB VDD VSS stage
XW2 MID VREF OUT VB VDD VSS ota_wide
CW MID VSS 5f
.ends top

XT IN OUT VREF VB VDD 0 top
Cload OUT 0 0.5p
