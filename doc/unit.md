# The ota_k unit

Every transconductor in Andelo is the same xschem leaf, `ota_k` (cells/ota_k), a Krummenacher
symmetric-diffuser OTA: a PMOS source-coupled pair with one tail device per side, two 4-series
diffuser chains in parallel between the two sources (one gated by INP, one by INN), NMOS diode
mirrors on both arms, and a PMOS mirror that turns the INN arm around into OUT. The current into OUT
is gm (INP - INN) and the unit draws twice its tail current. Matched devices are series arrays of
one unit transistor each: the pair 2 in series, each NMOS mirror device 4 and each PMOS mirror
device 2. Each diffuser is one long device, and the pair composites and diffusers sit in wells on
their own sources (doc/failures.md, Channel simulation). `make netlist` writes build/cells/ota_k.spice.

Blocks instantiate one of two sizings from cells/units.spice.

| sizing | pair unit (x2) | diffuser (x1) | mirrors (NMOS x4, PMOS x2) | tail | use |
|---|---|---|---|---|---|
| ota_narrow | 8u/4u | 5.5u/16u | 0.5u/50u | 2u/10u | gain_in, bpf: nodes swing under 40 mV |
| ota_wide | 0.5u/25u | 0.5u/320u | 0.5u/50u | 2u/10u | amp: nodes swing up to 400 mV |

The narrow unit runs in weak inversion with a diffuser ratio near 2.9, where the cubic term cancels.
The wide unit runs in moderate inversion. Its pair is kept wider than a strong-inversion design
would use, so that at ss_cold 2.7 V, with one input at VREF + 400 mV, the common source stays below
the point where the tail leaves saturation. The mirrors are long, minimum-width devices in strong
inversion. Their current noise is well below what weak-inversion mirrors would add, and their gate
area is small enough to keep the mirror poles far above 120 Hz. A mirror pole in the low kHz adds
distortion at 120 Hz even when the DC gm curve is flat.

## Figures

Schematic, benches/unit.sp run by hand with ngspice, at tt (3.0 V, 27 C) and ss_cold (2.7 V, 0 C,
mos_ss), on the netlist as committed (single diffusers, wells on the sources). The tail reference is
0.75 ibias, so 15 nA at tt and 13.65 nA at ss_cold. Flatness is the small-signal gm at +v and -v
divided by gm at 0; "INN at VREF" drives one input only, as a gain stage's load unit sees it. HD3 is
for a 120 Hz sine of the given peak with the output held at VREF. Noise is input-referred at
120 Hz, flicker included. Supply current is the mean over 50 ms of a quiet transient.

| unit | drive | corner | gm0 (nS) | flat 60 mV | flat 400 mV | HD3 50 mV (%) | HD3 200 mV (%) | HD3 400 mV (%) | noise (uV/rtHz) | supply (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| narrow | symmetric | tt | 118.5 | 0.940/0.940 | - | 0.090 | 14.2 | 26.8 | 0.85 | 30.0 |
| narrow | INN at VREF | tt | 118.5 | 0.939/0.940 | - | 0.090 | 14.2 | 26.8 | 0.85 | 30.0 |
| narrow | symmetric | ss_cold | 117.8 | 0.913/0.913 | - | 0.176 | 16.2 | 27.8 | 0.81 | 27.3 |
| wide | symmetric | tt | 29.3 | 0.999/0.999 | 0.878/0.879 | 0.009 | 0.110 | 0.59 | 3.12 | 30.0 |
| wide | INN at VREF | tt | 29.3 | 0.999/0.999 | 0.877/0.879 | 0.009 | 0.111 | 0.59 | 3.12 | 30.0 |
| wide | symmetric | ss_cold | 29.0 | 0.998/0.998 | 0.800/0.800 | 0.011 | 0.124 | 0.96 | 2.99 | 27.3 |
| wide | INN at VREF | ss_cold | 29.0 | 0.998/0.999 | 0.797/0.801 | 0.011 | 0.125 | 0.97 | 2.99 | 27.3 |

Before the wells were moved onto the sources (wells on VDD, diffusers as 4-series chains of the
same total size), the same bench gave the wide unit within 1% to +-400 mV with HD3 0.19% at tt and
0.22% at ss_cold, and the narrow unit within 2% to +-60 mV. Tying the wells to the sources removes
the body effect that the diffuser ratios were chosen with, so both units now compress: the wide
unit loses 12% of its gm at 400 mV at tt and 20% at ss_cold. The ratios have not been re-chosen
yet for the new wells; the THD rows of the channel show the cost (README).

## Headroom of the wide unit and the attenuator

With the first sizing the wide unit held 400 mV with one input at VREF at ss_cold 2.7 V, and the
plan's capacitive attenuator was not needed; the margin was thin (gm down 4% at +430 mV, limited
by the tail's source-drain voltage). With the wells on the sources the wide unit no longer holds
400 mV within 5% at either corner, because of its diffuser ratio rather than its headroom (the
symmetric and one-sided drives give the same figures). The decision between a re-chosen ratio and
the attenuator is open and listed in signoff/pending.
