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

* Wide: moderate inversion, pair composite 0.35u/49u, diffusers 0.35u/345u (m = 7.0).
* gm 24.6 nS at 15 nA, flat within 4% to +-400 mV and HD3 under 0.3% at 400 mV and 120 Hz in the
* load orientation, at tt, ss_cold and ss_hot.
* Minimum width: at 120 Hz the diffuser's gate charge, which follows the input, distorts more than
* the DC curve does, so the gate area is kept as small as the ratio allows.
.subckt ota_wide INP INN OUT VB VDD VSS
X1 INP INN OUT VB VDD VSS ota_k wpair=0.35u lpair=24.5u wdif=0.35u ldif=345u wtail=2u ltail=10u wnm=0.5u lnm=50u wpm=0.5u lpm=50u
.ends ota_wide
