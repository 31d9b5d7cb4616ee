Design review
=============

The plan was reviewed twice before and while the first transistors were drawn: once by three
reviews hunting one kind of fault each (ordinary operation, limits and mode changes, budgets),
and once more by reading the plan against the specification. Both rounds worked cases by hand;
neither simulated anything. The table keeps each failing case, its severity, the fix, and the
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
     - Row thr_spread (bench mc), which prints each sample's AOUT rest and comparator offset.
       Open: the mismatch transient stops in most samples, so the row is not measured yet.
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
