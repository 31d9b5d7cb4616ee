# Andelo

Andelo is the sense channel of an implantable rhythm-management chip on IHP SG13G2 (sg13_hv MOS,
cap_cmim, rhigh). It takes the electrode signal between ELECP and ELECN and puts out one logic
pulse on DET per heartbeat, with a gain of 200 V/V (RANGE high, events from 200 uV) or 50 V/V
(RANGE low, events up to 8 mV), from 2.7 to 3.3 V and 0 to 70 C, on 0.86 uA (high range) or 0.98 uA (low range) at tt.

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

## Results

The figures come from one run of `.ci/run` on a clean clone (`signoff run signoff/andelo.toml`, commit 663847a,
2026-12-23). In every bench the filter core is its extracted layout and the other blocks are
schematic netlists. "stops" means that ngspice stopped that run with 'timestep too small'; "no op"
means that the operating point of a small-signal bench was not found and the bench gave no figure
(How the benches work). "pending" means the row is on signoff/pending with its reason; a stretch
row gates nothing.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| gain_hi, midband gain at 120 Hz, high range (V/V) | 170 to 230 | 204.4 | 197.3 | 195.3 | 204.3 | met |
| gain_lo, midband gain at 120 Hz, low range (V/V) | 42.5 to 57.5 | 51.05 | 49.58 | 49.18 | 50.67 | met |
| f_lo, filter lower corner (Hz), extracted core | 55 to 85 | 72.5 | 65.3 | 64.8 | 81.2 | met |
| f_hi, filter upper corner (Hz), extracted core | 165 to 245 | 205.7 | 186.1 | 184.8 | 229.2 | met |
| thd_hi, 2 mV peak, high range (%) | at most 1 | 0.50 | 0.85 | 0.24 | 0.52 | met |
| thd_lo, 8 mV peak, low range (%) | at most 1 | 0.41 | 0.78 | 0.27 | 0.63 | met |
| thd stretch, both ranges (%) | at most 0.3 | 0.50, 0.41 | 0.85, 0.78 | 0.24, 0.27 | 0.52, 0.63 | missed (stretch) |
| noise, input-referred 70 to 200 Hz (uVrms) | at most 20 | 7.40 | 7.00 | 7.96 | 8.03 | met |
| aout_noise, AOUT 0.1 Hz to 10 kHz (mVrms, project) | at most 2.3 | 1.75 | 1.60 | 1.81 | 1.96 | met |
| det_hi_pulses, six 300 uV beats | 6 | 6 | 6 | stops | 6 | pending |
| det_hi_latency (ms) | at most 8 | 2.99 | 3.16 | stops | 2.80 | pending |
| det_hi_quarter, six 75 uV beats | 0 | 0 | 0 | stops | 0 | pending |
| det_lo_pulses, six 1.2 mV beats | 6 | 6 | stops | stops | 6 | pending |
| det_lo_latency (ms) | at most 8 | 2.84 | stops | stops | 2.57 | pending |
| det_lo_quarter, six 300 uV beats | 0 | 0 | stops | 0 | 0 | pending |
| det_lo_largest, six 8 mV beats (project) | 6 | 6 | stops | 6 | 6 | pending |
| det_hi_smallest_pulses, six 200 uV beats (project) | 6 | 6 | stops | stops | 6 | pending |
| det_hi_smallest_latency (ms, project) | at most 8 | 3.84 | stops | stops | 3.61 | pending |
| det_noisy_pulses, with noise, tt | 6 | 6 | | | | met |
| det_noisy_latency, with noise, tt (ms) | at most 8 | 2.94 | | | | met |
| thr_spread, threshold sigma, 30 samples (uV) | at most 20 | 9.5 over the 25 samples that printed; 7 give no figure | | | | pending |
| mc_confirm, 1.1 and 0.9 times the threshold (project) | 1 | 1 in each of the 25; 7 give no figure | | | | pending |
| idd_hi, quiet supply current, tt (uA) | at most 2 (stretch 1) | 0.858 | | | | met, stretch met |
| idd_lo, quiet supply current, tt (uA) | at most 2 (stretch 1) | 0.980 | | | | met, stretch met |
| stability, smallest phase margin (deg) | at least 60 | 76.3 | 77.3 | no op (lo) | 75.0 | pending |
| startup, AOUT within 2 mV of rest (ms) | at most 300 | 298 | 345 | 291 | 243 | pending |
| model_gain (dB) | at most 0.5 | no bench | | | | pending |
| cmp_dynamic_trip, 1 ms excursion against slow trip (mV, project) | at most 1.5 | 0.91 | 1.13 | 0.88 | 0.56 | met |
| cmp_hysteresis, trip minus release (mV, project) | 5 to 9 | 6.37 | 6.02 | 7.44 | 6.93 | met |
| bias_ratio, worst output against its share of IBIAS (%, project) | at most 5 | 1.61 | 1.09 | 1.49 | 3.14 | met |
| bias_current, bias tree with IBIAS (nA, project) | at most 60 | 31.3 | 28.5 | 35.8 | 35.8 | met |

tbn at tt injects 1.74 mVrms at the threshold, and Rice's formula expects 0.0004 false crossings in
its run. `make tbn-seeds` (outside CI, schematic with the extracted core, commit 663847a) gave exactly
6 pulses for seeds 1 to 3 and 5 to 8, with latencies of 2.82 to 3.17 ms; seed 4's transient stopped
in its power-up at 4.4 ms. The stab bench's loops have 75 to 91 degrees where it ran, the smallest
being stage A's load loop in the low range. In mc, the 25 samples that printed a threshold have a
mean of 157 uV and a sigma of 9.5 uV input-referred, so 3 sigma is 28.6 uV against the plan's
60 uV, and each confirmed its 1.1 times beat and ignored its 0.9 times beat.

## Crossings

`make crossings` runs each block bench once at the crossings that the locked corners leave out
(tools/crossings.py, outside CI, schematic netlists, the filter core too). The passives follow the
transistors (wcs with mos_ss, bcs with mos_ff) except in the last two columns, where they sit at the
opposite corner. Figures from one run of `make crossings` on commit eace778, 2026-12-23.

| block, figure | ss 0 C 3.3 V | ff 70 C 2.7 V | ff 0 C 3.3 V | ss 0 C 2.7 V, bcs | ff 70 C 3.3 V, wcs | limit |
|---|---|---|---|---|---|---|
| bias, ratio error (%) | 1.82 | 1.72 | 2.28 | 1.09 | 3.14 | at most 5 |
| bias, tree current (nA) | 28.5 | 35.8 | 28.5 | 28.5 | 35.8 | at most 60 |
| bpf, f_lo (Hz) | 64.95 | 79.68 | 80.67 | 79.30 | 65.36 | 55 to 85 |
| bpf, f_hi (Hz) | 187.5 | 228.7 | 231.3 | 227.5 | 188.7 | 165 to 245 |
| cmp, hysteresis (mV) | 5.92 | 7.06 | 5.65 | 6.01 | 6.92 | 5 to 9 |
| cmp, dynamic trip (mV) | 1.13 | 0.56 | 0.88 | 1.12 | 0.58 | at most 1.5 |
| gain_in, gain (V/V) | 4.976 | 4.984 | 4.985 | 4.984 | 4.976 | |
| amp, gain hi / lo (V/V) | stops | 38.96 / 9.73 | stops | stops | 38.28 / 9.59 | |
| amp, THD hi / lo at 400 mV (%) | stops | 0.94 / 0.89 | stops | stops | 0.85 / 0.77 | |
| amp, AOUT mean shift hi / lo (mV) | stops | -110 / -108.3 | stops | stops | -111 / -108.3 | 5 |

The amp bench stops in its power-up at both 0 C crossings at 3.3 V, and its low-range operating
point is not found at ss 0 C with bcs passives (Design failures); these are on the pending list.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (IHP SG13G2 under $PDK_ROOT,
ngspice, xschem, Magic and signoff on the PATH). The first runs the main function, the second
passes the tests:

    make tb            # the channel at transistor level, high range, typical corner
    make check         # build, unit tests, then signoff run on each configuration in signoff/

| command | what it prints |
|---|---|
| `make tb RANGE=hi CORNER=ss_hot` | DET pulses counted from 300 ms, the worst latency from beat onset, the supply current |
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

The run that gave the table above ended with SIGNOFF OPEN for andelo (every failure on the pending
list) and SIGNOFF PASS for bpf_core, exit 0, in 1652 s on 8 cores with 150.9 core-minutes of
simulation, under the 200 core-minute limit that lets a 2-core machine finish within 100 minutes.
The runs that stopped early cost less than they would have run to their end.
A second run on commit eace778, with another job on two of the cores, gave the same verdicts and
the same figures in 1927 s with 168.3 core-minutes.

The block benches benches/unit.sp, gain_in.sp and amp.sp hold their own typical models and run by
hand from benches/:
`PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b unit.sp`.
The bias, cmp and bpf benches run through signoff at every corner.

## The drawn filter core

layout/bpf_core.tcl draws bpf_core with the kit's hv device generators in Magic: each unit in four
rows (tails and output mirror, the pair and diffusers, then the two NMOS mirror pairs), with the
tail diode row last. The pair is placed ABBA between the diffusers with a dummy at each end, each
mirror pair is interdigitated along its series string, and every device sits in its own guard ring.
Each row has a channel above it with one metal4 track a net, reached by metal3 drops; nets that
leave a row run in metal3 columns at the left edge, where the ports are labelled.

![bpf_core](doc/layout.png)

`signoff run signoff/bpf_core.toml` (2026-12-23) ends SIGNOFF PASS: DRC clean in the kit's deck,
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
transient from a 100 us supply ramp. They run with 0.2 pF from every node to ground, trapezoidal
integration and a charge tolerance of 0.1 fC, since with a wire's 1 fF the transients stall at
power-up and at the comparator's edges, and even with 0.2 pF some still stop (Design failures);
this is on the pending list. The gain and THD decks park the threshold
1.0 V above VREF so that the comparator loads AOUT without toggling.

ngspice finds no DC operating point for the whole channel from scratch, so the small-signal benches
(noise, and the .ac gain that noise, tbn and mc check before they print) start from nodesets written
at the end of a settled power-up transient, and refuse a state whose 120 Hz gain in the high range
is outside 100 to 400 V/V. tbn takes the AOUT noise density from a .noise run at the corner and
adds a seeded Gaussian noise of that density in series with VTH, and prints beside its pulse count
the false crossings that Rice's formula expects from that spectrum. mc takes each sample from its
own settled state: the .ac gain and the beat's peak factor give the beat gain, a DC sweep of VTH
gives the comparator's trip, and one 0.5 s transient confirms detection at 1.1 times the threshold
and none at 0.9 times. The stab bench breaks each load and servo loop at a gate and injects a
voltage (Middlebrook), in the whole channel, from one converged operating point a range. The
small-signal decks leave out the chain transients' 0.2 pF shunts, and their settling power-up
ramps the supply over 5 ms.

## Files

| path | what |
|---|---|
| cells/ota_k/ | the unit, an xschem leaf; `make netlist` writes build/cells/ota_k.spice |
| cells/units.spice | the narrow and wide sizings of the unit |
| cells/*.spice | bias, gain_in, bpf_core, bpf, amp, cmp and the top cell andelo, hand-written SPICE |
| layout/ | the Magic script of the filter core, and the script of its picture |
| benches/ | ngspice decks: the block benches and the chain benches of the rows |
| andelo/ | Python: measurements and the command benches noise, tbn, mc and stab |
| tools/crossings.py | the block benches at the crossings outside the locked corners (`make crossings`) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | the unit, the design failures, the design review and the layout picture |
