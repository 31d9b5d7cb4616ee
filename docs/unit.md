# The ota_k unit

Every transconductor in Andelo is the same xschem leaf, `ota_k` (cells/ota_k), a Krummenacher
symmetric-diffuser OTA: a PMOS source-coupled pair with one tail device per side, two 4-series
diffuser chains in parallel between the two sources (one gated by INP, one by INN), NMOS diode
mirrors on both arms, and a PMOS mirror that turns the INN arm around into OUT. The current into OUT
is gm (INP - INN) and the unit draws twice its tail current. Matched devices are series arrays of
one unit transistor each: the pair 2 in series, each diffuser chain 4, each NMOS mirror device 4 and
each PMOS mirror device 2. `make netlist` writes build/cells/ota_k.spice.

Blocks instantiate one of two sizings from cells/units.spice.

| sizing | pair unit (x2) | chain unit (x4) | mirrors (NMOS x4, PMOS x2) | tail | use |
|---|---|---|---|---|---|
| ota_narrow | 8u/4u | 5.5u/4u | 0.5u/50u | 2u/10u | gain_in, bpf: nodes swing under 40 mV |
| ota_wide | 0.5u/25u | 0.5u/80u | 0.5u/50u | 2u/10u | amp: nodes swing up to 400 mV |

The narrow unit runs in weak inversion with a diffuser ratio near 2.9, where the cubic term cancels.
The wide unit runs in moderate inversion. Its pair is kept wider than a strong-inversion design
would use, so that at ss_cold 2.7 V, with one input at VREF + 400 mV, the common source stays below
the point where the tail leaves saturation. The mirrors are long, minimum-width devices in strong
inversion. Their current noise is well below what weak-inversion mirrors would add, and their gate
area is small enough to keep the mirror poles far above 120 Hz. A mirror pole in the low kHz adds
distortion at 120 Hz even when the DC gm curve is flat.

## Figures

Schematic, benches/unit.sp, at tt (3.0 V, 27 C) and ss_cold (2.7 V, 0 C, mos_ss). The tail reference
is 0.75 ibias, so 15 nA at tt and 13.65 nA at ss_cold. Flatness is the small-signal gm at +v/-v
divided by gm at 0. HD3 is for a 120 Hz sine of the given peak with the output held at VREF. Noise
is input-referred at 120 Hz, flicker included, with each unit's own VB diode. Supply current is the
mean over 50 ms of a quiet transient.

| unit | drive | corner | gm0 (nS) | flat 50 mV | flat 200 mV | flat 400 mV | HD3 50 mV (%) | HD3 200 mV (%) | HD3 400 mV (%) | noise (uV/rtHz) | supply (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| narrow | symmetric | tt | 111.3 | 1.005/1.005 | 0.097/0.097 | 0.001/0.001 | 0.130 | 13.1 | 26.6 | 0.93 | 30.0 |
| narrow | symmetric | ss_cold | 109.1 | 0.997/0.998 | 0.065/0.065 | 0.000/0.000 | 0.098 | 14.9 | 27.5 | 0.90 | 27.3 |
| narrow | INN at VREF | tt | 111.3 | 1.002/1.007 | 0.099/0.096 | 0.000/0.001 | 0.130 | 13.1 | 26.6 | 0.93 | 30.0 |
| narrow | INN at VREF | ss_cold | 109.1 | 0.995/1.000 | 0.066/0.064 | 0.000/0.000 | 0.097 | 14.9 | 27.5 | 0.90 | 27.3 |
| wide | symmetric | tt | 23.2 | 0.999/0.999 | 0.991/0.992 | 1.004/1.004 | 0.008 | 0.095 | 0.186 | 4.12 | 30.0 |
| wide | symmetric | ss_cold | 22.9 | 0.999/0.999 | 0.993/0.993 | 0.995/0.995 | 0.008 | 0.095 | 0.222 | 3.97 | 27.3 |
| wide | INN at VREF | tt | 23.2 | 1.000/0.999 | 0.993/0.989 | 1.007/1.000 | 0.008 | 0.097 | 0.185 | 4.12 | 30.0 |
| wide | INN at VREF | ss_cold | 22.9 | 0.999/0.999 | 0.995/0.990 | 0.999/0.991 | 0.009 | 0.097 | 0.222 | 3.97 | 27.3 |

The narrow unit's gm is within 2% to +-60 mV at tt and within 4% at ss_cold (same bench, `flat_p060`
and `flat_m060`). Its k = gm/I_tail is 7.4 /V at tt, and the wide unit's is 1.55 /V.

The same bench was also run once at ss_hot (2.7 V, 70 C) and ff_hot (3.3 V, 70 C). The wide unit
with INN at VREF reaches +4.1% at +400 mV at ss_hot, its closest approach to the 5% line, and its
HD3 at 400 mV stays under 0.17% at both.

## Headroom of the wide unit and the attenuator

The wide unit holds 400 mV with one input at VREF at ss_cold 2.7 V: gm changes by under 1% and HD3
is 0.22%, so the amplifier does not need the capacitive attenuator, and its wide-swing nodes drive
the units directly. The margin is thin. A separate DC sweep of the same unit (a scratch run, not a
committed bench) at ss_cold 2.7 V, with INN at VREF, shows gm down 1% at +410 mV, 4% at +430 mV and
6% at +440 mV, and at 2.6 V it is down 3% at +400 mV. The limit is the tail device, whose
source-drain voltage runs out as the common source rises with INP. Anything that moves a load unit's
held input above VREF (servo offset) eats into this margin, so the amplifier's thd rows at ss_cold
are the check that decides it finally.

The first wide sizing (pair units 0.5u/100u, chain units 0.5u/280u, gm 14 nS) did not hold. At
ss_cold 2.7 V its pair needed 1.2 V source-gate at 7.5 nA, which left the tail about 140 mV at rest,
and with INN at VREF its gm rose 34% at +200 mV and HD3 at 200 mV was 1.6%.

## Noise

At tt the narrow unit's 0.93 uV/rtHz at 120 Hz divides, in power, into NMOS mirrors 30%, pair 20%,
diffusers 20%, PMOS mirror 17% and tails 14%. Flicker is about a fifth of the total. This was
measured by a scratch .noise run of one unit with its device contributions, which is not a committed
bench. Longer mirrors bring little more. With 1u/400u NMOS composites and 4u/20u tails the figure
was 0.88 uV/rtHz. The pair alone contributes 0.42 uV/rtHz, so reaching 0.5 uV/rtHz would need every
other source held under 0.27 uV/rtHz together. The 0.5 uV/rtHz aimed for per 15 nA narrow unit is
not reached. The first wide sizing, with weak-inversion mirrors (2u/10u), gave 15.7 uV/rtHz on the
same bench at tt, and the present one gives 4.1 uV/rtHz.
