Design review
=============

The plan was reviewed twice before and while the first transistors were drawn: once by three
reviews hunting one kind of fault each (ordinary operation, limits and mode changes, budgets),
and once more by reading the plan against the specification. Both rounds worked cases by hand;
neither simulated anything. The first cut was then reviewed on its netlists, benches and logs
(F1 to F10), and the revised plan once more by hand (G1 to G3). A review held on the sign-off run
of the corners and the drawn core, with its decks and logs read and the chain's stops traced in
ngspice, gave H1 to H7, and a review by hand of the revision that answers them gave I1 to I3. The table keeps each failing case, its severity, the fix, and the
bench, row or test that covers it today. "Open" means the cover does not exist yet or the case
still fails; each open case is also on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One unit sizing cannot carry 400 mV at AOUT: a unit's output never exceeds its tail, so
       stage B's load clips near 0.25 V in the THD tests.
     - High
     - Two sizings of the one unit schematic: narrow (weak inversion) for gain_in and the filter,
       wide (long composite devices, moderate inversion) for the amplifier.
     - Unit bench (benches/unit.sp) at tt and ss_cold; rows thd_hi and thd_lo, met at the four
       corners (README).
   * - R2
     - Servo B's offset, set by its mirrors, gives a threshold spread of 70 to 75 uV
       input-referred against 20 uV.
     - High
     - Servo B is a plain weak-inversion pair integrator with every device sized by Pelgrom; the
       comparator is budgeted on every device too.
     - Row thr_spread (bench mc), which prints each sample's AOUT rest and comparator offset:
       11.5 uV sigma over 30 samples.
   * - R3
     - The servos start from 0 V and two cascaded high-passes settle in 210 to 290 ms; the first
       beat meets a residual near the threshold.
     - Medium
     - C_s's lower plate on VREF so S starts at VREF; pulses counted from 300 ms, first beat at
       350 ms.
     - Detection benches count from 300 ms. Row startup (bench startup, both ranges), met at the
       four corners (H2).
   * - R4
     - Filter units at 4 nA with k = 3.75 /V and 40 pF give 21 uV input-referred noise alone.
     - High
     - Narrow units near k = 9 /V, C1 + C2 near 150 pF, gain_in tails near 15 nA.
     - Row noise (bench noise): 7.0 to 8.0 uVrms at the four corners (README).
   * - R5
     - With 12 uVrms noise a quarter beat sits 2.2 sigma under VTH, and hysteresis centred on VTH
       raises the trip point.
     - High
     - Noise target 9 uVrms; hysteresis wholly below VTH (trip at VTH, release 5 to 9 mV lower).
     - Rows det_noisy_pulses and det_noisy_latency (bench tbn): 6 pulses, 3.1 ms at tt; the comparator bench
       (benches/cmp.sp) gives trip 14.5 mV and release 8.3 mV above VREF at tt.
   * - R6
     - Near 800 PSP devices and mc by transient bisection take CI near 52 minutes.
     - Medium
     - mc from .op, .ac and a comparator sweep per sample with one short confirming transient;
       only matched devices fragmented; 0.5 ms maximum step between beats.
     - .ci/run prints its wall time, its bench CPU and each bench's time (README). KLU and 2 ms
       steps between the beats took the run on a clean clone of aa9bd32 to 173.2 core-minutes.
       Open: 3005 s on 8 cores and 367.6 core-minutes on a clean clone of 913d5c1 (pending list, cpu).
   * - R7
     - The beat peak factor left out the servo high-passes, overstating detection margins by
       about 10%.
     - Low
     - Recomputed with both 5 Hz high-passes: 0.42 to 0.47.
     - Detection rows at every corner; mc takes each sample's peak factor from its own measured
       response.
   * - C1
     - Low range, one 8 mV beat (the largest event): the kick after its fall, near 14 mV at AOUT,
       can trip the comparator a second time once the negative lobe has released it.
     - High
     - Keep the servo kick below VTH at the 57.5 V/V gain limit, with saturation included.
     - Project row det_lo_largest (bench tb8_lo): six pulses at every corner in single-bench runs
       since the diode boosts no longer leak into servo B (kick at ff_hot 11.7 mV against a 14 mV
       trip); the whole sign-off run on that revision is still to come.
   * - C2
     - Amplifier noise after the filter: stage A's units give near 20 uV/rtHz at its output, and
       AOUT near 5 mVrms over its whole band, so VTH is under 3 sigma from rest and DET pulses
       without beats. No row saw it: the noise row stops at 200 Hz and tbn filtered its noise.
     - High
     - Budget AOUT noise over the whole band from .noise; tbn injects the whole AOUT noise
       density (front end and amplifier) at the comparator.
     - Project row aout_noise (bench noise): 3.1 mVrms at tt, still over the 2.3 mVrms budget,
       so open; rows det_noisy_pulses and det_noisy_latency (bench tbn) inject that noise.
   * - F1
     - Servo nodes loaded by load units whose channel follows the output: a 120 Hz output moved SB
       by 3.3% (hi) and 10.7% (lo), and gain_lo came out at 58.9 to 60.9 V/V.
     - High
     - Each stage's load refers to VREF, and an injection unit from S feeds the output; servo A's
       mirror shrunk so that its pole sits far above 120 Hz.
     - benches/amp.sp prints the coupling: 0.19% (SA) and 0.36% (SB) high range, 0.19% and 0.43%
       low range, at tt. Rows gain_hi and gain_lo at every corner (README).
   * - F2
     - Stage A of wide units at four times their characterised current distorted the positive
       half: thd_lo 8.95% at tt.
     - High
     - Range switch in stage A, stage A of narrow units on the 1x line, stage B fixed 8:1 of wide
       units; the wide unit re-sized for wells on the sources.
     - benches/unit.sp in the load orientation (The ota_k unit); rows thd_hi and thd_lo at every
       corner (README).
   * - F3
     - AOUT noise bought with stage A's current: 2.9 to 3.3 mVrms against 2.3, and 1.43 uA.
     - High
     - Narrow units in stage A, cap_cmim band limits on OA (30 pF) and AOUT (7 pF).
     - Rows aout_noise, noise and idd_hi (README).
   * - F4
     - Chain transients stall at the comparator's edges with a wire-sized shunt; the chain decks
       carried 0.2 pF on every node.
     - High
     - Partly found. With `set ngdebug` every retry of the stalled step is a NaN solution, and
       the node ngspice names is only the first it checks. At power-up the cause is trapezoidal
       ringing on the PSP and cap_cmim internal nodes (backward Euler runs the power-up at 1 fF);
       at the comparator's first release the regenerative step falls within one 0.5 ms step with
       either integration. A latch in place of the hysteresis loop was tried and dropped. The
       hysteresis is steered by a pair on Y and VTH, X is clamped to D, XL2 always carries
       current, and the chain decks set chgtol to 0.1 fC so that the step shrinks ahead of an
       edge; trapezoidal integration then gets the chain through most edges with the 0.2 pF
       shunt.
     - The cause was then found (H1) and every chain transient runs to its end with step control
       and 20 fF a node (H6).
   * - F5
     - The plain-pair servos slew on large signals and at power-up: AOUT's mean at -48 mV in
       thd_hi at ff_hot, +41 mV overshoot at 170 ms in start-up at ss_cold.
     - Medium
     - Less charge on S at power-up (one injection unit a servo), stage A's distortion removed.
     - Row startup, met at the four corners with the fading boost (H2); AOUT's mean under the
       400 mV sine in rows amp_shift_hi and amp_shift_lo (H3).
   * - F6
     - The noisy detection row met on one seed at about 2.3 sigma.
     - Medium
     - tbn prints the false crossings that Rice's formula expects from the AOUT spectrum; eight
       seeds are a make target outside CI (`make tbn-seeds`).
     - tbn's expected_false figure, tested on spectra with known answers. `make tbn-seeds` at tt:
       seven of eight seeds give exactly 6 pulses with 0.0004 false crossings expected a run;
       seed 4 stops in its power-up (F4).
   * - F7
     - Benches that disagreed with the chain: the filter biased by ideal sinks, servo tails of 25
       to 32 pA instead of 20 pA.
     - Medium
     - bpf bench biased by the bias tree from IBIAS and loaded by stage A; the servo division
       rebuilt with an NMOS string on the shared substrate.
     - Bias bench at every corner (rows bias_ratio and bias_current): servos 18.4 to 23.6 pA, each
       output within 3.1% of its share of IBIAS. Rows f_lo and f_hi.
   * - F8
     - A failed operating point became a dead transient state whose figures were printed (noise at
       ff_hot: 8e5 uVrms).
     - Medium
     - noise, tbn and mc refuse a state whose 120 Hz gain in the high range is outside 100 to 400
       V/V; the operating point keeps 10 fS a node so that gmin stepping finishes at ff_hot.
     - Tests of the check on a recorded dead state (tests/cases); rows noise and aout_noise at
       every corner, the small-signal decks without the transient shunt and with a pivot threshold
       of 1e-2 (Design failures); stab refuses a fallback state too.
   * - F9
     - units.spice defined several times, the unit bench never in the load orientation, CI near
       200 minutes on 2 cores.
     - Low
     - The unit sizings are leaf cells listed once; the unit bench drives INN = OUT; .ci/run prints
       wall time and the CPU of its simulations.
     - .ci/run's last lines (README). The sign-off tool still joins each cell with its children,
       so ota_k is defined more than once in its decks.
   * - F10
     - The comparator too slow for a 200 uV beat: its trip for a 1 ms excursion lies 5.9 mV above
       its slow-ramp trip.
     - High
     - X clamped to D by two diodes, no cap on X, the second stage on 2.5 nA, the hysteresis
       current steered into the first stage's diode arm by a pair on Y and VTH.
     - Row cmp_dynamic_trip (bench cmp): 0.56 to 1.13 mV at the four corners (schematic). Rows
       det_hi_smallest_pulses and det_hi_smallest_latency (bench tb200_hi); where the transient
       stops they stay on the pending list.
   * - G1
     - A linear servo B refers its mirror mismatch through I/gm: about 42 uV input-referred sigma.
     - High
     - Servo B stays a plain weak-inversion pair (400 um2 pair, 1000 um2 mirror).
     - mc prints each sample's servo B offset; row thr_spread. Servo B is now a symmetrical OTA
       on the same kind of plain pair (H3), about 0.6 mV sigma at AOUT by Pelgrom.
   * - G2
     - Several gates on SA pull it at power-up in the low range, and unequal high-passes lengthen
       the start-up to about 320 ms at the slow corners.
     - Medium
     - One injection unit a servo in both ranges, servo A's tail four times larger in the low
       range, so both corners sit near 5 Hz.
     - benches/amp.sp at tt: servo corners 5.21 and 4.69 Hz (hi), 5.24 and 4.73 Hz (lo), kick at
       1 ms 15 mV on SA and 32 mV on SB. Row startup.
   * - G3
     - mc by two transients a sample made CI's time impossible.
     - Medium
     - mc from each sample's settled state: .op, .ac, a DC sweep of VTH, one 0.5 s confirming
       transient.
     - Rows thr_spread and mc_confirm; .ci/run prints the CPU (150.9 core-minutes for the whole
       sign-off on commit 663847a).
   * - H1
     - Chain transients stop: a full 0.5 ms step is taken into the comparator's regenerative edge
       and ngspice's OSDI load restarts every smaller retry from the failed iterate, until a PSP
       evaluation turns NaN. tb_hi at ss_hot stopped at 4.84 ms, tb_lo at ss_cold at 2.99 ms.
     - High
     - Every chain transient carries a zero-volt PWL source on a bench node outside the IP whose
       corners keep the step short wherever DET can switch: the power-up, and each train's own
       trip and release zones (andelo/steps.py writes the includes; tbn and mc place theirs from
       their own onsets).
     - Every detection bench runs to its end at the four corners; mc prints 30 of 30 samples;
       `make tb RANGE=hi CORNER=ss_hot` prints 6 pulses, 2.80 ms and 0.977 uA.
   * - H2
     - Start-up: the S nodes are kicked at power-up and servo B's tail must charge its mirror, so
       AOUT overshoots past VTH while settling and start-up took 345 ms at ss_cold.
     - High
     - A boost of both servo tails and of servo B's diodes, switched by a node (FADE) that a diode
       charges towards VDD, so the boost fades as about 1/t and draws nothing once FADE is at VDD.
     - Row startup: 104 to 165 ms at the four corners (worse range); the startup bench prints AOUT's
       largest excursion from 10 ms on, 3.0 to 4.3 mV; no detection run shows a DET edge from
       3.4 ms to its first beat (the last power-up edge falls at 3.31 ms in the sign-off run).
   * - H3
     - Servo B's AOUT-side drain on SB let that device leave saturation on negative half-waves, so
       the servo rectified a 400 mV sine: AOUT's mean moved 45 to 70 mV in the chain.
     - Medium
     - Servo B as a symmetrical OTA on a plain weak-inversion pair: both drains on NMOS diodes
       (lifted by a diode each), the output mirrored onto SB; the pair's wells on VDD.
     - Rows amp_shift_hi and amp_shift_lo (bench amp): 0.29 to 3.63 mV at the four corners in
       single-bench runs after the second level shift and the turnaround's cascode, and at most
       3.45 mV at the crossings (make crossings); the chain's THD decks print AOUT's mean beside
       THD (pending list, aout_mean).
   * - H4
     - mc's operating point was Newton's choice between the hysteresis loop's two states; 7 of 30
       samples printed nothing.
     - Medium
     - Each sample powers up at its real threshold with step control; the operating point is
       taken from that run's end and refused unless DET is low there.
     - Rows thr_spread and mc_confirm: 30 of 30 samples print a threshold (mean 151 uV, sigma
       11.5 uV) and confirm.
   * - H5
     - stab had no operating point in the low range at ss_hot.
     - Medium
     - Each range settles for 0.6 s at its real threshold with step control, and the operating
       point is taken once AOUT drifts less than 0.5 mV over the last 50 ms.
     - Row stability: 69.4 to 75.0 degrees at the four corners, servo B's loop the smallest at
       tt, ss_cold and ss_hot.
   * - H6
     - The transient figures rested on 0.2 pF from every node to ground.
     - Medium
     - With the step control the shunt is 20 fF, the smallest with which every chain transient
       tried ran to its end (10 fF stopped tb_lo at ss_cold).
     - cmp bench at 1 fF and at 20 fF: at most 0.19 mV between the two sets. Open: 1 fF is not
       reached (pending list, shunt).
   * - H7
     - The review table contradicted the README, and no margin was printed.
     - Low
     - Table refreshed; the README's results table gives each row's margin at its worst corner.
     - README, Results.
   * - I1
     - A power-up hold that pins SA and SB to VREF steps AOUT by about 87 mV sigma at its release.
     - High
     - No hold: the servos settle under a fading boost.
     - mc prints AOUT's largest excursion from 15 ms on. Open: under the release level in 14 of
       30 samples after servo B's revision, the others at 8.3 to 36.7 mV in mc's 5 ms-ramp
       power-up (pending list, mc_settling). The startup bench, without mismatch, gives 3 to 5 mV.
       DET is given as valid from 300 ms after the supply is up (datasheet, Operating conditions).
   * - I2
     - Breakpoint windows through the settling span would take CI past 200 core-minutes.
     - High
     - No window through settling; the 20 us corners only in each train's trip and release zones,
       none for the quarter beats; each bench's time printed by .ci/run.
     - .ci/run's per-bench table (README): 173.2 core-minutes on a clean clone of aa9bd32, with
       2 ms steps between the beats and corners every 0.5 ms through the settling. Open: 1939 s
       wall on 8 cores (pending list, cpu).
   * - I3
     - With drains on diodes the off PMOS on SB cancels nothing and adds about +8.7 mV at ff_hot.
     - Medium
     - The off PMOS is removed; the drains are lifted by two diodes each, and the turnaround's
       NMOS mirror has a cascode on VREF.
     - The amp bench prints servo B's rest: 0.08 to 0.35 mV at tt, ss_cold and ss_hot and 0.27 mV
       at ff_hot, and at most 0.38 mV at the crossings; tbq_hi and tbq_lo give 0 pulses at ff_hot.
