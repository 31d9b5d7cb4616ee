# Andelo

Andelo is the sense channel of an implantable rhythm-management chip on IHP SG13G2 (sg13_hv MOS,
cap_cmim, rhigh). It takes the electrode signal between ELECP and ELECN and puts out one logic
pulse on DET per heartbeat, with a gain of 200 V/V (RANGE high, events from 200 uV) or 50 V/V
(RANGE low, events up to 8 mV), from 2.7 to 3.3 V and 0 to 70 C, on about 1.4 uA.

```
          rhigh       gain_in            bpf (Gm-C biquad)            amp                       cmp
ELECP --[100k]--+-> 5 narrow units -> gm1 -> C1 (BP) -> gm4 -> C2   A: 5:1 + servo A        2-stage, trip
ELECN --[100k]--+   1 load unit       gm3 damps, gm2 feeds back      B: 8:1 hi / 8:4 lo       at VTH, release
                    (x5)              120 Hz, Q 0.91                 + servo B  --> AOUT -->  below it --> DET
IBIAS (20 nA PTAT) --> bias tree --> one reference per block; servo currents of 20 pA
RANGE --> inverter (in cmp) --> switches three of stage B's load units
```

Every transconductor is one unit, `ota_k`, a Krummenacher OTA with a symmetric diffuser (two long
devices from source to source, gated by the two inputs). It comes in two sizings: narrow (weak
inversion, for gain_in and the filter) and wide (moderate inversion, for the amplifier, whose
nodes swing up to 400 mV). Gains are ratios of unit counts. The unit and its figures are described
in [doc/unit.md](doc/unit.md).

## Results

The table holds every row of the specification and the project's own rows, from the schematic
(no block is drawn yet), each at every locked corner that its row names. The figures come from
one run of `signoff run signoff/andelo.toml` on 2026-12-22, on schematic netlists, except where
the text says otherwise; the two noisy detection rows come from `signoff sim signoff/andelo.toml
tbn` at tt on the same commit (2.85 mVrms injected at the threshold). "pending" means the row is on the list of open items, signoff/pending, with its
reason. The first-cut channel detects at tt, ss_cold and ss_hot in both ranges; the gain, THD,
mismatch and AOUT noise rows and the fast corner are open.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| gain_hi, midband gain at 120 Hz, high range (V/V) | 170 to 230 | stops | stops | 217.6 | stops | pending |
| gain_lo, midband gain at 120 Hz, low range (V/V) | 42.5 to 57.5 | stops | 59.4 | 58.9 | 60.9 | pending |
| f_lo, filter lower corner (Hz), schematic | 55 to 85 | 74.6 | 67.4 | 66.9 | 83.0 | met on the schematic; layout pending |
| f_hi, filter upper corner (Hz), schematic | 165 to 245 | 212.4 | 192.8 | 191.5 | 235.2 | met on the schematic; layout pending |
| thd_hi, 2 mV peak, high range (%) | at most 1 | stops | stops | 1.50 | 1.08 | pending |
| thd_lo, 8 mV peak, low range (%) | at most 1 | 8.95 | stops | 4.21 | stops | pending |
| noise, input-referred 70 to 200 Hz (uVrms) | at most 20 | 8.1 | 7.7 | 8.8 | wrong op | pending |
| det_hi_pulses, six 300 uV beats | 6 | 6 | 6 | 6 | 4 | pending |
| det_hi_latency (ms) | at most 8 | 3.20 | 3.15 | 3.29 | 250 | pending |
| det_hi_quarter, six 75 uV beats | 0 | 0 | 0 | 0 | 0 | met |
| det_lo_pulses, six 1.2 mV beats | 6 | 6 | 6 | 6 | 6 | met |
| det_lo_latency (ms) | at most 8 | 2.95 | 2.94 | 3.09 | 3.56 | met |
| det_lo_quarter, six 300 uV beats | 0 | 0 | 0 | 0 | 0 | met |
| det_noisy_pulses, with noise, tt | 6 | 6 | | | | met |
| det_noisy_latency, with noise, tt (ms) | at most 8 | 3.10 | | | | met |
| thr_spread, threshold sigma, 30 samples (uV) | at most 20 | not measured | | | | pending |
| idd_hi, quiet supply current, tt (uA) | at most 2 | 1.43 | | | | met |
| idd_lo, quiet supply current, tt (uA) | at most 2 | 1.52 | | | | met |
| stability (deg) | at least 60 | no bench | | | | pending |
| startup (ms) | at most 300 | no bench | | | | pending |
| model_gain (dB) | at most 0.5 | no bench | | | | pending |
| det_lo_largest, six 8 mV beats, low range (project) | 6 | 6 | 6 | 6 | 6 | met |
| aout_noise, AOUT 0.1 Hz to 10 kHz (mVrms, project) | at most 2.3 | 3.10 | 2.90 | 3.27 | not measured | pending |
| mc_confirm, beats at 1.1 and 0.9 times the threshold (project) | 1 | not measured | | | | pending |

"stops" means that ngspice stopped that run with 'timestep too small' (see doc/failures.md and
the pending list); "wrong op" means that the operating point at ff_hot landed in a dead state.
The channel's small-signal gain from the .ac in the noise bench is 223.0 V/V at tt, 218.9 at
ss_cold and 217.8 at ss_hot. The stretch rows are missed: idd 1.43 and 1.52 uA against 1 uA,
and THD as above against 0.3%.

Stretch rows (supply current at most 1 uA, THD at most 0.3%) gate nothing; they are printed by the
same run.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (IHP SG13G2 under $PDK_ROOT,
ngspice, xschem and signoff on the PATH). The first runs the main function, the second passes the
tests:

    make tb            # the channel at transistor level, high range, typical corner
    make check         # build, unit tests, then signoff run on each configuration in signoff/

`make tb` prints the DET pulses counted from 300 ms, the worst latency from beat onset and the
supply current. Other targets: `make tb RANGE=lo CORNER=ss_hot`, `make ac RANGE=lo`, `make noise`,
`make thd AMP=8m RANGE=lo`, `make mc`. `make layout`, `make pex` and `make model` are not built
yet and say so. The Python package needs numpy, scipy, control, matplotlib and pytest
(requirements.txt); `make` installs them with pip on first use.

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`). Only its last
line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. CI (`.ci/run`) installs what it uses, runs `make check` and prints its own wall time;
no run of it on a clean clone had finished when this README was written; the spec check of
one whole `signoff run signoff/andelo.toml` took 51 minutes on 8 cores, over the 30-minute aim.

The block benches (benches/unit.sp, bias.sp, gain_in.sp, amp.sp, cmp.sp) hold their own typical
models and run by hand from benches/:
`PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b unit.sp`.
The figures that doc/unit.md and doc/failures.md quote from them name the sizing they were run on.

## Files

| path | what |
|---|---|
| cells/ota_k/ | the unit, an xschem leaf; `make netlist` writes build/cells/ota_k.spice |
| cells/units.spice | the narrow and wide sizings of the unit |
| cells/*.spice | bias, gain_in, bpf_core, bpf, amp, cmp and the top cell andelo, hand-written SPICE |
| benches/ | ngspice decks: the unit and block benches, and the chain benches of the rows |
| andelo/ | Python: measurements (THD, gain, pulses and latency, noise) and the command benches noise, tbn and mc |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, their inputs (tests/cases) and the planted fault (tests/faults) |
| doc/failures.md | each design failure met while building, with its cause and fix |
| doc/design_review.rst | the design review of the plan, with the cover of each case |

## Pins

| pin | what |
|---|---|
| VDD, VSS | 2.7 to 3.3 V supply; VSS is the substrate |
| ELECP, ELECN | electrode tip and ring, each returned to VREF through half the source resistance |
| VREF | mid-supply reference (vdd/2 through 10 kOhm); drives gates and capacitor plates only |
| IBIAS | PTAT bias current (20 nA at 27 C) drawn out of the pin |
| VTH | comparator threshold, VREF + 14 mV |
| RANGE | high: 200 V/V; low: 50 V/V |
| AOUT | amplified signal about VREF, the comparator's input; at most 0.5 pF outside |
| DET | one pulse per beat, VDD logic, into 100 fF |

## How the benches work

The chain benches feed the electrode through the locked source resistance and start every
transient from a 100 us supply ramp. ngspice finds no DC operating point for the whole channel from
scratch (doc/failures.md), so the small-signal figures (noise, and the chain's .ac gain at 120 Hz
printed beside it) use an operating point started from the state at the end of a settled power-up
transient. The gain rows (ac_hi, ac_lo) are taken from a 120 Hz transient. tbn takes the noise
density at AOUT from a .noise run at the corner (every device of the channel, front end and
amplifier) and adds a seeded Gaussian noise of that density, sampled at 4 kHz, in series with
VTH, which is the same as noise on AOUT for the comparator. mc measures each mismatch sample by one transient (AOUT's
rest, the peak of a known beat, the trip point under a slow VTH sweep) and confirms the threshold
with beats of 1.1 and 0.9 times it.
