# The ota_k unit

Every transconductor in Andelo is the same xschem leaf, `ota_k` (cells/ota_k), a Krummenacher
symmetric-diffuser OTA: a PMOS source-coupled pair with one tail device per side, two 4-series
diffuser chains in parallel between the two sources (one gated by INP, one by INN), NMOS diode
mirrors on both arms, and a PMOS mirror that turns the INN arm around into OUT. The current into OUT
is gm (INP - INN) and the unit draws twice its tail current. Matched devices are series arrays of
one unit transistor each: the pair 2 in series, each NMOS mirror device 4 and each PMOS mirror
device 2. Each diffuser is one long device, and the pair composites and diffusers sit in wells on
their own sources (Design failures, Channel simulation). `make netlist` writes build/cells/ota_k.spice.

Blocks instantiate one of two sizings from cells/units.spice.

| sizing | pair unit (x2) | diffuser (x1) | mirrors (NMOS x4, PMOS x2) | tail | use |
|---|---|---|---|---|---|
| ota_narrow | 8u/4u | 5.5u/16u | 0.5u/50u | 2u/10u | gain_in, bpf, amplifier stage A: nodes swing at most 50 mV |
| ota_wide | 0.35u/24.5u | 0.35u/345u | 0.5u/50u | 2u/10u | amplifier stage B: AOUT swings 400 mV |

The narrow unit runs in weak inversion with a diffuser ratio near 2.9, where the cubic term cancels.
The wide unit runs in moderate inversion with a diffuser ratio of 7.0. That ratio was chosen with
the wells on the sources, by sweeping the diffuser length for the smallest HD3 at 400 mV in the
load orientation at tt, ss_cold and ss_hot. Its devices are at minimum width. At 120 Hz the gate
charge of the long diffuser, which follows the input, adds more distortion than the DC curve
does (at tt, a quasi-static drive gives a few hundredths of a percent of HD3 where 120 Hz gives
0.3%), so the gate area is kept as small as the ratio allows. The mirrors are long, minimum-width
devices in strong inversion. Their current noise is well below what weak-inversion mirrors would
add, and their gate area is small enough to keep the mirror poles far above 120 Hz.

## Figures

Schematic, benches/unit.sp run by hand with ngspice at tt (3.0 V, 27 C, mos_tt), ss_cold
(2.7 V, 0 C, mos_ss) and ss_hot (2.7 V, 70 C, mos_ss), with the corner's ibias. The tail reference is
0.75 ibias, so 15 nA at tt, 13.65 nA at ss_cold and 17.2 nA at ss_hot. Flatness is the small-signal
gm at +v and -v divided by gm at 0. The drives are symmetric (INP and INN each take half), one input
(INN at VREF), and the load orientation (INP at VREF, INN tied to OUT, and OUT driven), which is how
a gain stage's load unit sees its swing. HD3 is for a 120 Hz sine of the given peak. Noise is
input-referred at 120 Hz, flicker included. Supply current is the mean over 50 ms of a quiet
transient.

| unit | drive | corner | gm0 (nS) | flat 60 mV | flat 400 mV | HD3 50 mV (%) | HD3 200 mV (%) | HD3 400 mV (%) | noise (uV/rtHz) | supply (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| narrow | symmetric | tt | 118.5 | 0.940/0.940 | - | 0.090 | 14.2 | 26.8 | 0.85 | 30.0 |
| narrow | load | tt | 118.5 | 0.940/0.940 | - | 0.089 | 14.2 | 26.8 | 0.85 | 30.0 |
| narrow | symmetric | ss_cold | 117.8 | 0.913/0.913 | - | 0.176 | 16.2 | 27.8 | 0.81 | 27.3 |
| narrow | symmetric | ss_hot | 117.1 | 0.963/0.964 | - | 0.054 | 11.0 | 24.7 | 0.92 | 34.3 |
| wide | symmetric | tt | 24.6 | 0.999/0.999 | 0.990/0.990 | 0.005 | 0.066 | 0.221 | 3.73 | 30.0 |
| wide | INN at VREF | tt | 24.6 | 0.999/0.999 | 0.989/0.991 | 0.005 | 0.066 | 0.221 | 3.73 | 30.0 |
| wide | load | tt | 24.6 | 0.999/0.999 | 0.989/0.990 | 0.006 | 0.084 | 0.280 | 3.73 | 30.0 |
| wide | symmetric | ss_cold | 24.4 | 0.999/0.999 | 0.960/0.960 | 0.006 | 0.073 | 0.238 | 3.57 | 27.3 |
| wide | load | ss_cold | 24.4 | 0.999/0.999 | 0.958/0.960 | 0.007 | 0.095 | 0.298 | 3.56 | 27.3 |
| wide | symmetric | ss_hot | 23.8 | 0.999/0.999 | 1.002/1.003 | 0.005 | 0.062 | 0.161 | 4.14 | 34.3 |
| wide | load | ss_hot | 23.8 | 0.999/0.999 | 1.009/1.003 | 0.005 | 0.072 | 0.215 | 4.14 | 34.3 |

The wide unit's HD3 at 400 mV in the load orientation is 0.28% at tt, 0.30% at ss_cold and 0.22%
at ss_hot, inside the 0.35% that stage B's load is allowed. The first sizing after the wells moved
onto the sources (0.5u/25u pair units, 0.5u/320u diffusers, m = 6.4) lost 12% of its gm at 400 mV
at tt and 20% at ss_cold, with HD3 of 0.59% and 0.96%. The narrow unit compresses past 60 mV
and is used where nodes swing less than that.

## Headroom of the wide unit

At ss_cold 2.7 V in the load orientation, with INN at VREF + 400 mV, the wide unit's gm is 4% under
its value at rest. A tail leaving saturation shows the other way, as a gm that rises with the input
(the first wide sizing rose 34% at +200 mV), so the unit holds 400 mV with margin and the
amplifier needs no capacitive attenuator.
