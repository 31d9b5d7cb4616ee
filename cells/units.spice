* The two sizings of the ota_k unit. Every block instantiates one of these, never ota_k itself.

* Narrow: weak inversion, diffuser ratio m = 2.7 (pair W/L 1, each diffuser 0.375).
* gm/I_tail near 8 /V, gm flat within 5% to +-60 mV. Used where nodes swing under 40 mV.
.subckt ota_narrow INP INN OUT VB VDD VSS
X1 INP INN OUT VB VDD VSS ota_k wpair=4u lpair=2u wdif=3u ldif=2u wtail=2u ltail=10u wnm=2u lnm=10u wpm=2u lpm=10u
.ends ota_narrow

* Wide: moderate inversion, long composite pair (W/L 1/400) and diffusers (1/2240).
* gm/I_tail near 0.9 /V, gm within 5% to about +-400 mV with symmetric drive at tt.
.subckt ota_wide INP INN OUT VB VDD VSS
X1 INP INN OUT VB VDD VSS ota_k wpair=0.5u lpair=100u wdif=0.5u ldif=280u wtail=2u ltail=10u wnm=2u lnm=10u wpm=2u lpm=10u
.ends ota_wide
