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
in [docs/unit.md](docs/unit.md).

## Results

The table holds every row of the specification and the project's own rows, from the schematic
(no block is drawn yet), each at every locked corner that its row names. The figures come from
`signoff run signoff/andelo.toml` (run of 2026-12-22, the same run as CI's), except where a cell
says otherwise. "pending" means the row is on the list of open items, signoff/pending, with its
reason.

RESULTS_TABLE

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
the last CI run took CI_TIME.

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
| docs/failures.md | each design failure met while building, with its cause and fix |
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
scratch (docs/failures.md), so the small-signal figures (noise, and the chain's .ac gain at 120 Hz
printed beside it) use an operating point started from the state at the end of a settled power-up
transient. The gain rows (ac_hi, ac_lo) are taken from a 120 Hz transient. tbn takes the noise
density at AOUT from a .noise run at the corner (every device of the channel, front end and
amplifier) and adds a seeded Gaussian noise of that density in series with VTH, which is the same
as noise on AOUT for the comparator. mc measures each mismatch sample by one transient (AOUT's
rest, the peak of a known beat, the trip point under a slow VTH sweep) and confirms the threshold
with beats of 1.1 and 0.9 times it.
