Design review
=============

The plan was reviewed twice before and while the first transistors were drawn: once by three
reviews hunting one kind of fault each (ordinary operation, limits and mode changes, budgets),
and once more by reading the plan against the specification. Both rounds worked cases by hand;
neither simulated anything. The first cut was then reviewed on its netlists, benches and logs
(F1 to F10), and the revised plan once more by hand (G1 to G3). The table keeps each failing case, its severity, the fix, and the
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
     - Unit bench (benches/unit.sp) at tt and ss_cold; rows thd_hi and thd_lo. Open: with the
       wells moved onto the sources the wide unit loses 12% of its gm at 400 mV, and both THD rows
       are missed.
   * - R2
     - Servo B's offset, set by its mirrors, gives a threshold spread of 70 to 75 uV
       input-referred against 20 uV.
     - High
     - Servo B is a plain weak-inversion pair integrator with every device sized by Pelgrom; the
       comparator is budgeted on every device too.
     - Row thr_spread (bench mc), which prints each sample's AOUT rest and comparator offset:
       9.5 uV sigma over the 25 of 30 samples that printed. Open: 7 samples give no figure.
   * - R3
     - The servos start from 0 V and two cascaded high-passes settle in 210 to 290 ms; the first
       beat meets a residual near the threshold.
     - Medium
     - C_s's lower plate on VREF so S starts at VREF; pulses counted from 300 ms, first beat at
       350 ms.
     - Detection benches count from 300 ms, and detect at tt, ss_cold and ss_hot. Row startup:
       open, its bench is not built yet.
   * - R4
     - Filter units at 4 nA with k = 3.75 /V and 40 pF give 21 uV input-referred noise alone.
     - High
     - Narrow units near k = 9 /V, C1 + C2 near 150 pF, gain_in tails near 15 nA.
     - Row noise (bench noise): 8.1 uVrms at tt, 7.7 at ss_cold, 8.8 at ss_hot.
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
     - .ci/run prints its wall time. Open: the spec check of one whole run took 51 minutes on 8
       cores, over the 30-minute aim (mc and tbn are the longest).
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
     - Project row det_lo_largest (bench tb8_lo): six 8 mV beats give exactly six pulses at every
       corner, so the case does not hold for the channel as built (servo corners near 5 Hz).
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
     - Open, on the pending list (convergence): the chain decks keep 0.2 pF, and some chain
       transients still stop at an edge (Design failures, Transient stalls at the comparator's
       edges).
   * - F5
     - The plain-pair servos slew on large signals and at power-up: AOUT's mean at -48 mV in
       thd_hi at ff_hot, +41 mV overshoot at 170 ms in start-up at ss_cold.
     - Medium
     - Less charge on S at power-up (one injection unit a servo), stage A's distortion removed.
     - Row startup (bench startup, both ranges): 345 ms at ss_cold, open; a start-up boost, and
       later a power-up hold of SA, SB, OA and AOUT, met it at every corner but stalled the chain
       and were left out. Open: benches/amp.sp still shows
       AOUT's mean moving -27 mV (hi) and -31 mV (lo) during its 400 mV THD run at tt, against
       5 mV; the cause is servo B's AOUT-side device losing headroom (Design failures).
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
     - mc prints each sample's servo B offset; row thr_spread. Servo B's junction leakage at
       70 C is balanced by an off PMOS on SB, which brought detection back at ff_hot.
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
