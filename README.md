# Andelo

Andelo is the sense channel of an implantable rhythm-management chip on IHP SG13G2 (sg13_hv MOS,
cap_cmim, rhigh). It takes the electrode signal between ELECP and ELECN and puts out one logic
pulse on DET per heartbeat, with a gain of 200 V/V (RANGE high, events from 200 uV) or 50 V/V
(RANGE low, events up to 8 mV), from 2.7 to 3.3 V and 0 to 70 C, on 0.86 uA (high range) or 0.98 uA (low range) at tt
(schematic with the extracted filter core, the sign-off run of Results).

```
          rhigh       gain_in            bpf (Gm-C biquad)           amp                          cmp
ELECP --[100k]--+-> 5 narrow units -> gm1 -> C1 (BP) -> gm4 -> C2  A: 5 narrow in : 1 load (hi)   2-stage, trip
ELECN --[100k]--+   1 load, 15 pF     gm3 damps, gm2 feeds back     or 4 loads (lo), 30 pF      at VTH, release
                    (x5)              120 Hz, Q 0.91, drawn core    B: 8 wide in : 1 load, 7 pF  below it --> DET
                                                                    each with a 5 Hz servo  --> AOUT -->
IBIAS (20 nA PTAT) --> bias tree --> one reference per block; 20 pA for the servos
RANGE --> inverter (in cmp) --> switches three of stage A's load slices
```

Every transconductor is one unit, `ota_k`, a Krummenacher OTA with a symmetric diffuser (two long
devices from source to source, gated by the two inputs). It comes in two sizings: narrow (weak
inversion, for gain_in, the filter and stage A) and wide (moderate inversion, for stage B, whose
output swings 400 mV). Gains are ratios of unit counts. The unit and its figures are described in
[The ota_k unit](doc/unit.md). The filter core (the biquad's four units and their tail diode) is drawn,
and every chain bench simulates its extracted netlist.

Each amplifier stage has a DC servo near 5 Hz that integrates its output against VREF onto a
7.5 pF cap_cmim and feeds it back through an injection unit, so the filter's offset is never
multiplied. Servo B, whose input swings 400 mV, is a symmetrical OTA on a plain weak-inversion
pair, with both pair drains on NMOS diodes so that a large signal does not rectify. At power-up
both servos are boosted: a node charged by a diode towards VDD switches extra tail current into
them, and the boost fades as that node rises, so the channel settles in 87 to 165 ms and AOUT stays
under VTH while it does (startup bench, the sign-off run of Results). Once the node is at VDD the boost draws no current.

## Results

The figures come from one run of `.ci/run` on a clean clone with an empty HOME (`signoff run
signoff/andelo.toml`, commit 089639c, 2026-12-24). In every bench the filter core is its
extracted layout and the other blocks are schematic netlists. The margin is the distance to the
nearer limit at the row's worst corner. "pending" means the row is on signoff/pending with its
reason, and a stretch row gates nothing. The table predates servo B's revision (small diode boosts,
2/525 mirrors, two level-shift diodes, the turnaround's cascode): since then tb8_lo gives 6 pulses
and amp_shift is 3.6 mV at ff_hot, startup takes up to 173 ms and servo B's phase margin is 63 to
70 deg (single-bench runs, Design failures). The sign-off run on commit aa9bd32 failed on the
noise bench's power-up at ff_hot, since fixed, so the table has not been redone from a whole run.

| row | limit | tt | ss_cold | ss_hot | ff_hot | margin (worst corner) | status |
|---|---|---|---|---|---|---|---|
| gain_hi, midband gain at 120 Hz, high range (V/V) | 170 to 230 | 201.8 | 196.1 | 194.8 | 202.0 | 24.8 (ss_hot) | met |
| gain_lo, midband gain at 120 Hz, low range (V/V) | 42.5 to 57.5 | 50.40 | 49.26 | 48.98 | 50.06 | 6.48 (ss_hot) | met |
| f_lo, filter lower corner (Hz), extracted core | 55 to 85 | 72.5 | 65.3 | 64.8 | 81.2 | 3.8 (ff_hot) | met |
| f_hi, filter upper corner (Hz), extracted core | 165 to 245 | 205.7 | 186.1 | 184.8 | 229.2 | 15.8 (ff_hot) | met |
| thd_hi, 2 mV peak, high range (%) | at most 1 | 0.27 | 0.31 | 0.18 | 0.22 | 0.69 (ss_cold) | met |
| thd_lo, 8 mV peak, low range (%) | at most 1 | 0.27 | 0.33 | 0.19 | 0.20 | 0.67 (ss_cold) | met |
| thd stretch, both ranges (%) | at most 0.3 | 0.27, 0.27 | 0.31, 0.33 | 0.18, 0.19 | 0.22, 0.20 | -0.03 (ss_cold) | missed at ss_cold (stretch) |
| noise, input-referred 70 to 200 Hz (uVrms) | at most 20 | 7.40 | 7.00 | 7.96 | 8.03 | 12.0 (ff_hot) | met |
| aout_noise, AOUT 0.1 Hz to 10 kHz (mVrms, project) | at most 2.3 | 1.75 | 1.60 | 1.81 | 1.96 | 0.34 (ff_hot) | met |
| det_hi_pulses, six 300 uV beats | 6 | 6 | 6 | 6 | 6 | exact | met |
| det_hi_latency (ms) | at most 8 | 2.69 | 2.85 | 2.80 | 2.40 | 5.15 (ss_cold) | met |
| det_hi_quarter, six 75 uV beats | 0 | 0 | 0 | 0 | 0 | exact | met |
| det_lo_pulses, six 1.2 mV beats | 6 | 6 | 6 | 6 | 6 | exact | met |
| det_lo_latency (ms) | at most 8 | 2.50 | 2.64 | 2.59 | 2.24 | 5.36 (ss_cold) | met |
| det_lo_quarter, six 300 uV beats | 0 | 0 | 0 | 0 | 0 | exact | met |
| det_lo_largest, six 8 mV beats (project) | 6 | 6 | 6 | 6 | 12 | 6 pulses over (ff_hot) | pending |
| det_hi_smallest_pulses, six 200 uV beats (project) | 6 | 6 | 6 | 6 | 6 | exact | met |
| det_hi_smallest_latency (ms, project) | at most 8 | 3.43 | 3.58 | 3.50 | 3.06 | 4.42 (ss_cold) | met |
| det_noisy_pulses, with noise, tt | 6 | 6 | | | | exact | met |
| det_noisy_latency, with noise, tt (ms) | at most 8 | 2.62 | | | | 5.38 | met |
| thr_spread, threshold sigma, 30 samples (uV) | at most 20 | 11.5 | | | | 8.5 | met |
| mc_confirm, 1.1 and 0.9 times the threshold (project) | 1 | 1 in each of 30 | | | | exact | met |
| idd_hi, quiet supply current, tt (uA) | at most 2 (stretch 1) | 0.857 | | | | 1.14 (stretch 0.14) | met, stretch met |
| idd_lo, quiet supply current, tt (uA) | at most 2 (stretch 1) | 0.980 | | | | 1.02 (stretch 0.02) | met, stretch met |
| stability, smallest phase margin (deg) | at least 60 | 69.4 | 71.7 | 71.8 | 75.0 | 9.4 (tt) | met |
| startup, AOUT within 2 mV of rest (ms) | at most 300 | 153 | 148 | 165 | 104 | 135 (ss_hot) | met |
| model_gain (dB) | at most 0.5 | no bench | | | | | pending |
| cmp_dynamic_trip, 1 ms excursion against slow trip (mV, project) | at most 1.5 | 0.91 | 1.13 | 0.89 | 0.56 | 0.37 (ss_cold) | met |
| cmp_hysteresis, trip minus release (mV, project) | 5 to 9 | 6.37 | 6.02 | 7.43 | 6.93 | 1.02 (ss_cold) | met |
| bias_ratio, worst output against its share of IBIAS (%, project) | at most 5 | 1.61 | 1.09 | 1.49 | 3.14 | 1.86 (ff_hot) | met |
| bias_current, bias tree with IBIAS (nA, project) | at most 60 | 31.3 | 28.5 | 35.8 | 35.8 | 24.2 (ff_hot) | met |
| amp_shift_hi, AOUT's mean under a 400 mV sine, amplifier alone (mV, project) | -5 to 5 | 1.69 | 1.57 | 2.81 | 8.54 | 3.54 over (ff_hot) | pending |
| amp_shift_lo, the same, low range (mV, project) | -5 to 5 | 0.86 | 0.47 | 2.22 | 8.17 | 3.17 over (ff_hot) | pending |

The 30 mismatch samples have a mean threshold of 151 uV input-referred and a sigma of 11.5 uV, so
3 sigma is 34.5 uV against the specification's 60 uV, and each confirmed its 1.1 times beat and
ignored its 0.9 times beat. tbn at tt injects 1.75 mVrms at the threshold, and Rice's formula
expects 0.00074 false crossings in its run. Every detection run prints its DET edges before
300 ms: in all 24 runs there are three rising edges, and the last edge falls 3.31 ms into the
power-up, so DET does not switch while the channel settles. The stab bench's smallest loop is servo B's at tt, ss_cold and ss_hot
and stage A's load loop in the low range at ff_hot. In the chain's THD decks AOUT's mean over the
FFT window moves +4.4 mV (high range) at tt and +12.6 mV at ff_hot against its rest; no row judges
that figure, and it is on the pending list.

## Crossings

`make crossings` runs each block bench once at the crossings that the locked corners leave out
(tools/crossings.py, outside CI, schematic netlists, the filter core too). The passives follow the
transistors (wcs with mos_ss, bcs with mos_ff) except in the last two columns, where they sit at the
opposite corner. The bias, bpf, cmp and gain_in rows come from one run of `make crossings` on commit
eace778 (2026-12-23); those blocks have not changed since.

| block, figure | ss 0 C 3.3 V | ff 70 C 2.7 V | ff 0 C 3.3 V | ss 0 C 2.7 V, bcs | ff 70 C 3.3 V, wcs | limit |
|---|---|---|---|---|---|---|
| bias, ratio error (%) | 1.82 | 1.72 | 2.28 | 1.09 | 3.14 | at most 5 |
| bias, tree current (nA) | 28.5 | 35.8 | 28.5 | 28.5 | 35.8 | at most 60 |
| bpf, f_lo (Hz) | 64.95 | 79.68 | 80.67 | 79.30 | 65.36 | 55 to 85 |
| bpf, f_hi (Hz) | 187.5 | 228.7 | 231.3 | 227.5 | 188.7 | 165 to 245 |
| cmp, hysteresis (mV) | 5.92 | 7.06 | 5.65 | 6.01 | 6.92 | 5 to 9 |
| cmp, dynamic trip (mV) | 1.13 | 0.56 | 0.88 | 1.12 | 0.58 | at most 1.5 |
| gain_in, gain (V/V) | 4.976 | 4.984 | 4.985 | 4.984 | 4.976 | |
| amp, gain hi / lo (V/V) | 37.83 / 9.509 | 38.52 / 9.628 | 38.48 / 9.592 | 38.47 / 9.640 | 37.96 / 9.508 | |
| amp, THD hi / lo at 400 mV (%) | 0.26 / 0.29 | 0.19 / 0.19 | 0.31 / 0.32 | 0.28 / 0.30 | 0.19 / 0.20 | |
| amp, AOUT mean shift hi / lo (mV) | 2.0 / 0.75 | 3.5 / 3.1 | 2.4 / 1.6 | 1.6 / 0.66 | 8.0 / 7.4 | 5 |
| amp, servo B offset hi / lo (mV) | 0.10 / 0.21 | -0.04 / 0.19 | 0.07 / 0.05 | -0.04 / 0.01 | 0.59 / 1.03 | 1 |

The amp rows come from `python3 tools/crossings.py --block amp` on commit 089639c (2026-12-24,
schematic), after servo B became a symmetrical OTA. The amp bench now runs at every crossing. AOUT's
mean shift under the 400 mV sine is met except at ff 70 C 3.3 V with wcs passives, and servo B's
offset is within 1 mV except in the low range there (1.03 mV); both are on the pending list.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (IHP SG13G2 under $PDK_ROOT,
ngspice, xschem, Magic and signoff on the PATH). The first runs the main function, the second
passes the tests:

    make tb            # the channel at transistor level, high range, typical corner
    make check         # build, unit tests, then signoff run on each configuration in signoff/

| command | what it prints |
|---|---|
| `make tb RANGE=hi CORNER=ss_hot` | DET pulses counted from 300 ms, the worst latency from beat onset, the supply current, DET's edges before 300 ms |
| `make ac RANGE=lo` | the chain's gain at 120 Hz, from a 120 Hz transient |
| `make noise` | input-referred noise over 70 to 200 Hz, AOUT noise over 0.1 Hz to 10 kHz, the chain's .ac gain |
| `make thd AMP=8m RANGE=lo` | THD at AOUT of a 120 Hz sine, by FFT over six whole periods |
| `make mc` | the input-referred threshold of 30 fixed-seed mismatch samples and their confirming beats |
| `make layout pex` | the drawn filter core, then DRC, LVS, extraction and the filter corners on it at every corner |
| `make startup`, `make tbn-seeds` | the start-up time; the noisy detection run with eight seeds (outside CI) |

`python -m andelo.model` (`make model`) is not built yet and says so. Every target installs the
Python packages of requirements.txt with pip on first use.

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`). Only its last
line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which `make check` prints at its end. CI (`.ci/run`) installs what it
uses, runs `make check`, and prints its wall time and the CPU of its simulations.

The run that gave the table above ended with SIGNOFF OPEN for andelo (28 of 32 spec items met,
every failure on the pending list) and SIGNOFF PASS for bpf_core, exit 0, in 2279 s on 8 cores
with 245.4 core-minutes of simulation. That is over the 200 core-minutes that let a 2-core machine
finish within 100 minutes, and over the 30-minute aim on 8 cores (pending list, cpu). mc takes 75
of those minutes, the six detection benches 91 and the bpf bench, run in both configurations and
under the c1_half_plates fault, 20.

The block benches benches/unit.sp and gain_in.sp hold their own typical models and run by hand
from benches/:
`PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b unit.sp`.
The bias, cmp, bpf and amp benches run through signoff at every corner.

## The drawn filter core

layout/bpf_core.tcl draws bpf_core with the kit's hv device generators in Magic: each unit in four
rows (tails and output mirror, the pair and diffusers, then the two NMOS mirror pairs), with the
tail diode row last. The pair is placed ABBA between the diffusers with a dummy at each end, each
mirror pair is interdigitated along its series string, and every device sits in its own guard ring.
Each row has a channel above it with one metal4 track a net, reached by metal3 drops; nets that
leave a row run in metal3 columns at the left edge, where the ports are labelled.

![bpf_core](doc/layout.png)

`signoff run signoff/bpf_core.toml` (in the sign-off run of Results, commit 089639c) ends SIGNOFF PASS: DRC clean in the kit's deck,
LVS matching the schematic, the filter corners met on the extracted core at every corner (64.8 to
81.2 Hz and 184.8 to 229.2 Hz), and both planted faults caught (a pair device gated by the wrong
input in the script, caught by LVS; the damping unit placed twice in the schematic, which the
drawn core then no longer matches). The core is 93,078 um2 (438 by 212 um) with 4.70 pF of
extracted wiring capacitance.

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
transient from a 100 us supply ramp. They run with 20 fF from every node to ground, trapezoidal
integration and a charge tolerance of 0.1 fC. A wire's 1 fF is not reached: with 10 fF tb_lo at
ss_cold stops at a release, and the cmp bench shows that 20 fF moves the comparator's trip,
release and dynamic trip by at most 0.19 mV against 1 fF (Design failures, Node shunt brought
down to 20 fF). The gain and THD decks park the threshold 1.0 V above VREF so that the comparator
loads AOUT without toggling.

A full step of 0.5 ms taken into the comparator's regenerative edge ends in NaN, because ngspice's
OSDI models restart every smaller retry from the failed iterate (Kit and tool notes, ngspice). So
every chain transient includes a zero-volt PWL source on a bench node outside the IP, whose corners
are breakpoints. ngspice lands on each corner and cuts the following step to a tenth of the gap,
so the corners keep the step short wherever DET can switch:

| window | corners | benches |
|---|---|---|
| 0 to 1 ms | 10 us | every chain transient: supply and bias turn-on |
| 0 to 10 ms | 100 us | every chain transient: the power-up, while AOUT swings from rail to rail |
| 10 to 50 ms | 500 us | detection runs, whose steps between the beats reach 2 ms: the settling just after the power-up |
| 0.5 to 10 ms after each beat onset | 100 us | detection runs with full beats, tbn and mc's confirming run |
| 10 to 45 ms after each onset | 500 us | tb8_lo, whose kick after the fall comes within 3 mV of the trip |
| 1.5 to 3.3 and 4.5 to 7 ms after each onset | 20 us | tb_hi, tb_lo and tbn's full beats: where they trip and release |
| 2.1 to 3.9 and 4.6 to 6.7 ms after each onset | 20 us | tb200_hi |
| 0.7 to 1.6 and 4.8 to 7 ms after each onset | 20 us | tb8_lo |
| 2 to 6.5 ms after the 1.1 times beat's onset | 20 us | mc's confirming run |
| 300 to 310 ms | 100 us | idd, where RANGE falls |

The quarter-beat benches (tbq_hi, tbq_lo) get no corners after the settling, since their beats
never switch DET. andelo/steps.py writes the includes (benches/steps*.spice, `make steps`), and
tbn and mc place their windows from their own beat onsets through the same functions. The
detection runs take steps of up to 2 ms between the beats and the other chain transients 0.5 ms
or less. The chain transients and the filter bench use ngspice's KLU solver, which found the
filter bench's operating point in 6 s where Sparse took 150 s, and took 7 to 40% less CPU in the
chain transients with the same pulses and latencies (Design failures, CI over its CPU budget).

ngspice finds no DC operating point for the whole channel from scratch, so the small-signal benches
(noise, tbn's .noise, stab) start from nodesets written at the end of a settled power-up transient,
and refuse a state whose 120 Hz gain in the high range is outside 100 to 400 V/V. That power-up
ramps the supply over 5 ms and keeps 0.2 pF on every node, with corners through the ramp, the run whose end
states converged at every corner: from a 20 fF end state Newton went to NaN at ss_cold. stab
settles each range for 0.6 s at the real threshold with step control before its operating point.
tbn takes the AOUT noise density from a .noise run at the corner and adds a seeded Gaussian noise
of that density in series with VTH, and prints beside its pulse count the false crossings that
Rice's formula expects from that spectrum. mc powers each sample up at its real threshold, with
step control, takes the operating point from the end of that run (DET must be low there), and
from it the .ac gain and the beat's peak factor give the beat gain, and DC sweeps of VTH give the
comparator's trip and release. One transient from the power-up's last state confirms detection at
1.1 times the threshold and none at 0.9 times. The stab bench breaks each load and servo loop at a
gate and injects a voltage (Middlebrook), in the whole channel, from one converged operating point
a range.

## Files

| path | what |
|---|---|
| cells/ota_k/ | the unit, an xschem leaf; `make netlist` writes build/cells/ota_k.spice |
| cells/units.spice | the narrow and wide sizings of the unit |
| cells/*.spice | bias, gain_in, bpf_core, bpf, amp, cmp and the top cell andelo, hand-written SPICE |
| layout/ | the Magic script of the filter core, and the script of its picture |
| benches/ | ngspice decks: the block benches and the chain benches of the rows; benches/steps*.spice are generated |
| andelo/ | Python: measurements, the command benches noise, tbn, mc and stab, the step control generator (steps.py) and the bench time table that .ci/run prints (cputime.py) |
| tools/crossings.py | the block benches at the crossings outside the locked corners (`make crossings`) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | the unit, the design failures, the design review and the layout picture |
