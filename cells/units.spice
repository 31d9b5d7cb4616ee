* Two sizings of the ota_k unit. Every block instantiates one of these, never ota_k itself.
.include ../build/cells/ota_k.spice
* Both use the same mirrors: long strong-inversion composites at minimum width (NMOS 4 x 0.5u/50u,
* PMOS 2 x 0.5u/50u). Long keeps their current noise under the pair's; narrow keeps their gate
* capacitance small, since a mirror pole near 120 Hz shows up as distortion long before it shows
* up in gm. Tails are 2u/10u in both, so a block's VB diode is two 2u/10u devices.

* Narrow: weak inversion, diffuser ratio m = 2.9 (pair composite W/L 1, each diffuser 0.34).
* gm 111 nS at 15 nA (k = 7.4 /V), flat within 1% to +-50 mV and 4% to +-60 mV at tt and ss_cold.
* Pair and diffusers are large (32 and 88 um2) to keep their flicker noise under the thermal floor.
.subckt ota_narrow INP INN OUT VB VDD VSS
X1 INP INN OUT VB VDD VSS ota_k wpair=8u lpair=4u wdif=5.5u ldif=16u wtail=2u ltail=10u wnm=0.5u lnm=50u wpm=0.5u lpm=50u
.ends ota_narrow

* Wide: moderate inversion, pair composite 0.5u/50u, diffusers 0.5u/320u (m = 6.4).
* gm 23 nS at 15 nA (k = 1.5 /V), within 1% to +-400 mV, symmetric or with one input held at VREF.
* The pair is wider than a strong-inversion design would take, so that its source stays under
* the tail's limit with an input at VREF + 400 mV at ss_cold 2.7 V.
.subckt ota_wide INP INN OUT VB VDD VSS
X1 INP INN OUT VB VDD VSS ota_k wpair=0.5u lpair=25u wdif=0.5u ldif=320u wtail=2u ltail=10u wnm=0.5u lnm=50u wpm=0.5u lpm=50u
.ends ota_wide
