"""mc: the input-referred detection threshold of one mismatch sample, high range.

Each sample powers up from a supply ramp at its real threshold (VTH = VREF + dth) and settles, so
its comparator holds the state the chip powers up into. The operating point is found from that
transient's last node voltages and must keep it: DET low and AOUT where the transient left it.
At that point an .ac sweep gives the chain's response, whose 120 Hz gain must be the channel's,
and the beat gain (AOUT's peak per unit beat) follows from it and the beat's shape. DC sweeps of
VTH down through AOUT's rest and back up find the comparator's trip and release. The threshold
at AOUT is how far VTH had to come down from its place before the comparator tripped; divided
by the beat gain it is the beat amplitude that just trips. One transient from the power-up's
last state (its node voltages held as initial conditions) confirms: a beat of 1.1 times that
amplitude gives exactly one pulse, and one of 0.9 times gives none.

The sweeps are left out where the gain is not the channel's, since from a dead state each of
their points falls back to a transient operating point of its own (one sample ran for 14 minutes
before it was stopped).
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import beats
from .linear import RISE, beat_gain, midband
from .measure import rising_edges
from .spice import (BENCHES, CHAIN_UNSHUNTED, LINEAR, SETTLE_OPTIONS, SETTLE_POWER_UP, SETTLE_TURN_ON, SMALL_SIGNAL,
                    SimulationError, StateError, check_chain_gain, corner_deck, node_voltages, printed, run, settle_ramp, setting,
                    steady_sources)
from .steps import beat_times, corners, merged, power_up_times, source
from .waveform import WaveformError, read_wrdata

# After 200 ms of power-up AOUT is still 9 to 28 mV above VREF and the servos are moving, and
# Newton failed from there in some samples. 400 ms, as in the noise bench, brings AOUT within about 2 mV.
SETTLE = 0.4
LARGEST_STEP = 0.5e-3
# AOUT's excursions count from 10 ms after the supply ramp, where the power-up's step window ends.
SETTLED_FROM = SETTLE_POWER_UP[1]
SWEEP = (0.004, 0.1e-3)
RELEASE_TOP, RELEASE_STEP = 0.012, 0.2e-3
# The confirming run starts from the power-up's last state, where the servos still move: AOUT dips
# by about 1 mV over the first 30 ms and is back at its operating-point rest by 0.2 s (sample 1).
ABOVE, BELOW = 0.15, 0.35
# The 0.9 times beat would trip within 4 ms of its onset and release within 7 ms of it, so the run
# ends 70 ms after that onset, once its negative lobe is past.
STOP = BELOW + 0.07
# The beats at 1.1 times the threshold trip about 3.5 ms after their onset and release about
# 5.3 ms after it (13 samples), later than the train's small beats, so corners 20 us apart run
# through both; with the train's 2 to 4.5 ms, sample 12's run stopped at its release. The 0.9
# times beat must not switch DET and keeps corners 100 us apart.
BEAT_EDGES = (2e-3, 6.5e-3)
# A confirming run that stops at a DET edge is run again with corners EDGE_SPACING apart from
# BEFORE_EDGE before its stop to AFTER_EDGE after it. Sample 20's run stopped at its 1.1 times
# beat's release, 5.53 ms after onset, between corners 20 us apart; run again so, it reached its
# end, and runs by hand with corners 5 and 10 us apart there gave the same trip and release to 0.15 us.
EDGE_SPACING = 5e-6
BEFORE_EDGE, AFTER_EDGE = 0.3e-3, 0.2e-3
START_TOLERANCE = 1e-3
REST_TOLERANCE = 2e-3

# A power-up that stops outside its step windows (at a DET edge while AOUT settles) is run again
# from the start with corners every 100 us from 2 ms before its stop to 8 ms after it: up to the
# new corners it takes the same path, and the edge that stopped it is then taken in short steps.
ATTEMPTS = 3
BEFORE_STOP, AFTER_STOP = 2e-3, 8e-3
STOPPED_AT = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


def stopped_at(log, attempt, spans):
    """Where a transient that stopped did so, if it may run again: None on the last attempt, where
    the log names no time, or where it stopped inside a span that already had close corners."""
    found = STOPPED_AT.findall(log)
    if attempt == ATTEMPTS or not found or any(start <= float(found[-1]) <= stop for start, stop in spans):
        return None
    return float(found[-1])


def trip_level(sweep, det, supply):
    """VTH - MID at which DET first goes high as VTH is swept down from above AOUT."""
    logic = det / supply
    if np.any(np.diff(sweep) >= 0):
        raise WaveformError("the VTH sweep must run downwards")
    if logic[0] > 0.5:
        raise WaveformError("DET is already high at the top of the VTH sweep")
    edges = rising_edges(-sweep, logic, 0.5)
    if edges.size == 0:
        raise WaveformError("DET did not switch over the VTH sweep")
    return -float(edges[0])


def release_level(sweep, det, supply):
    """VTH - MID at which DET first goes low as VTH is swept up from below AOUT."""
    logic = det / supply
    if np.any(np.diff(sweep) <= 0):
        raise WaveformError("the release sweep must run upwards")
    if logic[0] < 0.5:
        raise WaveformError("DET is already low at the bottom of the release sweep")
    edges = rising_edges(sweep, 1 - logic, 0.5)
    if edges.size == 0:
        raise WaveformError("DET did not release over the VTH sweep")
    return float(edges[0])


def threshold(dth, trip, gain):
    """The beat amplitude that just trips: the AOUT excursion needed (dth - trip) over the beat gain."""
    if gain <= 0:
        raise ValueError(f"the beat gain is {gain:.3g}: the chain does not pass a beat upwards")
    excursion = dth - trip
    if excursion <= 0:
        raise ValueError(f"the comparator trips at VTH - MID = {trip * 1e3:.3g} mV, above its place "
                         f"({dth * 1e3:.3g} mV): DET would be high at rest")
    return excursion / gain


def confirms(time, det, supply):
    """1 when the 1.1x beat gives exactly one pulse and the 0.9x beat none, else 0."""
    edges = rising_edges(time, det / supply, 0.5)
    above = np.sum((edges >= ABOVE) & (edges < BELOW))
    below = np.sum(edges >= BELOW)
    return int(above == 1 and below == 0)


def largest_excursion(time, aout, start=SETTLED_FROM):
    """AOUT's largest value above VREF from `start` on, with `aout` taken from VREF."""
    later = time >= start
    if not np.any(later):
        raise WaveformError(f"the power-up ends at {time[-1]:g} s, before {start:g} s")
    return float(aout[later].max())


def stop_windows(stops):
    """Step windows around the times at which earlier attempts stopped, each clear of the power-up's."""
    spans = []
    for stop in sorted(set(stops)):
        start = max(stop - BEFORE_STOP, SETTLE_POWER_UP[1])
        if stop + AFTER_STOP > start:
            spans.append((start, stop + AFTER_STOP))
    merged = []
    for start, stop in spans:
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(stop, merged[-1][1]))
        else:
            merged.append((start, stop))
    return merged


def power_up(folder, range_level=1, settle=SETTLE):
    """Power the channel up at its threshold; return its nodesets and (time, AOUT - VREF, DET / VDD).

    The run only seeds the operating point, so it keeps the 0.2 pF node shunt of SETTLE_OPTIONS
    (at the chain's 20 fF, DET edges while AOUT settles stopped it two and three times in samples
    1 and 2, also within corners 100 us apart). Only the attempt that reaches its end counts, so
    the ngspice messages of an attempt that stopped stay in its own log; the last attempt's are raised.
    """
    folder = Path(folder)
    stops = []
    for attempt in range(1, ATTEMPTS + 1):
        spans = [SETTLE_POWER_UP] + stop_windows(stops)
        times = merged(power_up_times(SETTLE_POWER_UP, SETTLE_TURN_ON), corners(stop_windows(stops)) if stops else [])
        name = f"power_up_{range_level}_{attempt}"
        try:
            run(name, corner_deck(f"""* power-up at the threshold, range level {range_level}
.param range_level={range_level}
.include {BENCHES / 'threshold.spice'}
Vsig ESIG VREF 0

* step control on a bench node, corners through
* {', '.join(f'{start * 1e3:g} to {stop * 1e3:g} ms' for start, stop in spans)}
{source(times)}
{SETTLE_OPTIONS}
.control
{settle_ramp(range_level)}
save v(aout) v(vref) v(det) v(vdd)
tran 50u {settle} 0 {LARGEST_STEP:g} uic
wrnodev settled.txt
wrdata power_up.txt v(aout)-v(vref) v(det)/v(vdd)
.endc""", chain=CHAIN_UNSHUNTED), folder)
            break
        except SimulationError:
            stop = stopped_at((folder / f"{name}.log").read_text(), attempt, spans)
            if stop is None:
                raise
            stops.append(stop)
            print(f"mc: power-up {attempt} ended at {stops[-1] * 1e3:.4g} ms ({name}.log), "
                  f"so it runs again with corners from {BEFORE_STOP * 1e3:g} ms before that point",
                  file=sys.stderr)
    sets = node_voltages(folder / "settled.txt", ".nodeset")
    if len(sets) < 10:
        raise SimulationError(f"the power-up left {len(sets)} node voltages in settled.txt")
    time, (aout, det) = read_wrdata(folder / "power_up.txt", 2)
    if time[-1] < settle * (1 - 1e-6):
        raise WaveformError(f"the power-up ends at {time[-1]:g} s, not at {settle:g} s")
    return "\n".join(sets), (time, aout, det)


# The sweeps first run at the chain's reltol of 1e-4 with Newton alone (optran's first three flags:
# Newton on, no gmin or source stepping, no transient fallback) on KLU, then on Sparse, and where
# Newton loses a branch there too they run again on the small-signal decks' netlist and options.
#
# On Sparse (pivrel 1e-2) Newton does not settle at the filter's LP node, which at DC only the
# output conductance of its integrator unit holds: at sample 29's first point at 1e-4, LP and the
# nodes of the unit that feeds it back moved by up to 22 mV between the last two iterates. At 1e-3
# that sample's trip sweep took about 300 iterations a point and stopped at its 23rd, and on the
# small-signal deck it fell into gmin stepping point after point, past a bench run's 30 minutes in
# CI (by hand it was stopped unfinished after 22). On KLU, with the same options and nodesets, its
# sweeps took 4 and 9 iterations a point, 23 s in all. KLU stops where DET switches in some samples
# (Newton did not reach the other branch in 500 iterations: 5 of 30) and at the first point in 4 of
# 30, which the later decks then take.
#
# At 1e-3 Newton lost the DET-high branch 1 mV past sample 2's trip and gmin stepping did not find
# it again, and a failing point's gmin stepping and transient fallback cost up to 10 minutes (sample
# 10); at 1e-4 sample 5's first point had not converged after 5 minutes of gmin stepping, while at
# 1e-3 it converges directly. The decks leave out channel.spice: its shunt capacitors and
# integration method play no part in a DC sweep. All allow 500 Newton iterations a sweep point
# instead of 50: with 50, sample 7's sweep on the small-signal deck fell back to gmin stepping and a
# transient operating point at its last point after the trip and stopped there after 240 s, where
# with 500 it ran through in 10 s.
SWEEP_ITERATIONS = "\n.options itl2=500"
NEWTON_ONLY = ".options reltol=1e-4\n" + LINEAR + "\n.options gminsteps=0 srcsteps=0" + SWEEP_ITERATIONS
SWEEP_DECKS = (("KLU", NEWTON_ONLY + "\n.options klu", "optran 1 0 0 0 0 0"),
               ("Sparse", NEWTON_ONLY, "optran 1 0 0 0 0 0"),
               ("the small-signal deck", SMALL_SIGNAL + SWEEP_ITERATIONS, ""))


def sweeps(folder, rest):
    """Sweep VTH down through the trip and up through the release, from the sample's operating point.

    Writes sweep.txt and release.txt. Only the deck that reaches its end counts, as in power_up.
    """
    folder = Path(folder)
    span, step = SWEEP
    operating = "\n".join(node_voltages(folder / "operating.txt", ".nodeset"))
    for attempt, (_, options, recovery) in enumerate(SWEEP_DECKS, 1):
        name = f"mc_sweep_{attempt}"
        try:
            log = run(name, corner_deck(f"""* mc: comparator trip and release, high range
.param range_level=1
Vsig ESIG VREF dc 0
Vth VTH MID dc {{dth}}
{operating}
{options}
.control
{recovery}
op
let aout_rest = v(aout) - v(mid)
echo sweep_rest = $&aout_rest
let top = aout_rest + {span}
let bottom = aout_rest - {span}
let release_top = aout_rest + {RELEASE_TOP}
set top = $&top
set bottom = $&bottom
set release_top = $&release_top
dc Vth $top $bottom {-step}
wrdata sweep.txt v(det) v(vdd)
dc Vth $bottom $release_top {RELEASE_STEP}
wrdata release.txt v(det) v(vdd)
.endc""", chain=CHAIN_UNSHUNTED), folder)
            break
        except SimulationError:
            if attempt == len(SWEEP_DECKS):
                raise
            print(f"mc: the VTH sweeps ended early ({name}.log), so they run again on {SWEEP_DECKS[attempt][0]}",
                  file=sys.stderr)
    if "Transient op" in log:
        raise StateError("a point of the VTH sweeps fell back to a transient operating point")
    if abs(printed(log, "sweep_rest") - rest) > START_TOLERANCE:
        raise StateError(f"the sweeps start with AOUT {printed(log, 'sweep_rest') * 1e3:.4g} mV from MID, "
                         f"not at its rest of {rest * 1e3:.4g} mV")


def settled_state(folder):
    """The power-up's last node voltages as .ic lines, to start a transient from without uic.

    The confirming run starts here and not at the operating point. Newton's operating point at the
    small-signal decks' reltol of 1e-3 can sit millivolts off the rest of the filter's gm2 unit (5 mV
    at its mirror nodes in sample 13), and from there the gm2 unit's nodes moved 8 mV within 82 us,
    AOUT followed by 8.6 mV, and the run stopped at 0.5 ms.
    """
    return "\n".join(node_voltages(Path(folder) / "settled.txt"))


def edge_windows(stops):
    """Windows of EDGE_SPACING corners around the times at which earlier confirming runs stopped."""
    return [(max(stop - BEFORE_EDGE, 0.0), stop + AFTER_EDGE) for stop in sorted(set(stops))]


def confirm_run(folder, probe, times):
    """The confirming transient from the power-up's last state; writes confirm.txt.

    A run that stops is run again with close corners around its stop, as power_up does; one that
    stops again inside such a window, or a third time, raises its ngspice messages.
    """
    folder = Path(folder)
    stops = []
    for attempt in range(1, ATTEMPTS + 1):
        windows = edge_windows(stops)
        corner_times = merged(times, corners(windows, EDGE_SPACING)) if windows else times
        name = "mc_confirm" if attempt == 1 else f"mc_confirm_{attempt}"
        closer = "".join(f", every {EDGE_SPACING * 1e6:g} us from {start * 1e3:.5g} to {stop * 1e3:.5g} ms"
                         for start, stop in windows)
        try:
            run(name, corner_deck(f"""* mc: beats at 1.1 and 0.9 times the threshold, from the operating point
.param range_level=1
Vsig ESIG VREF dc 0 {probe}
Vth VTH MID dc {{dth}}

* step control on a bench node, corners through each beat, closer where the first trips and releases{closer}
{source(corner_times)}
{settled_state(folder)}
{LINEAR}
.control
{steady_sources(1)}
save v(det) v(vdd) v(aout) v(mid)
tran 50u {STOP} 0 {LARGEST_STEP:g}
wrdata confirm.txt v(det) v(vdd) v(aout) v(mid)
.endc"""), folder)
            return
        except SimulationError:
            stop = stopped_at((folder / f"{name}.log").read_text(), attempt, windows)
            if stop is None:
                raise
            stops.append(stop)
            print(f"mc: the confirming run ended at {stops[-1] * 1e3:.6g} ms ({name}.log), so it runs again "
                  f"with corners every {EDGE_SPACING * 1e6:g} us around that point", file=sys.stderr)


def main():
    folder = Path(setting("DIR"))
    dth = float(setting("DTH"))
    try:
        nodesets, (settle_time, settle_aout, settle_det) = power_up(folder)
        settled_rest = float(settle_aout[-1])
        peak = largest_excursion(settle_time, settle_aout)
        settle_edges = rising_edges(settle_time, settle_det, 0.5)
        settle_trips = int(np.sum(settle_edges >= SETTLED_FROM))
        print(f"settle_peak_mv = {peak * 1e3:.6g}")
        print(f"settle_det_trips = {settle_trips}")
        log = run("mc_point", corner_deck(f"""* mc: operating point and response, high range
.param range_level=1
Vsig ESIG VREF dc 0 ac 1
Vth VTH MID dc {{dth}}
{nodesets}
{SMALL_SIGNAL}
.control
op
wrnodev operating.txt
let aout_rest = v(aout) - v(mid)
let servo_b = v(aout) - v(vref)
let det_level = v(det) / v(vdd)
echo aout_rest = $&aout_rest
echo servo_b = $&servo_b
echo det_level = $&det_level
ac dec 20 0.1 20k
let response = v(aout) - v(vref)
let magnitude = mag(response)
meas ac chain_gain find magnitude at=120
wrdata response.txt real(response) imag(response)
.endc""", chain=CHAIN_UNSHUNTED), folder)
        if "Transient op" in log:
            raise StateError("ngspice fell back to a transient operating point: the state is not the channel's")
        gain = check_chain_gain(printed(log, "chain_gain"), log)
        rest, servo_b = printed(log, "aout_rest"), printed(log, "servo_b")
        if printed(log, "det_level") > 0.5:
            raise StateError("DET is high at the operating point, though the power-up left it "
                             f"{'high' if settle_det[-1] > 0.5 else 'low'}")
        if settle_det[-1] > 0.5:
            raise StateError("the power-up left DET high")
        if abs(servo_b - settled_rest) > REST_TOLERANCE:
            raise StateError(f"AOUT rests {servo_b * 1e3:.4g} mV from VREF at the operating point, and "
                             f"{settled_rest * 1e3:.4g} mV at the end of the power-up")
        frequency, (real, imaginary) = read_wrdata(folder / "response.txt", 2)
        response = real + 1j * imaginary
        check_chain_gain(midband(frequency, response), log)
        per_beat = beat_gain(frequency, response)

        sweeps(folder, rest)
        sweep, (det, supply) = read_wrdata(folder / "sweep.txt", 2, falling=True)
        trip = trip_level(sweep, det, supply)
        sweep, (det, supply) = read_wrdata(folder / "release.txt", 2)
        release = release_level(sweep, det, supply)
        amplitude = threshold(dth, trip, per_beat)
        # AOUT levels above VREF at which DET trips and releases with VTH in its place
        aout_trip = dth + servo_b - trip
        aout_release = dth + servo_b - release
        print(f"release_mv = {aout_release * 1e3:.6g}")

        probe = beats.pwl([(0, 0), (ABOVE, 0), (ABOVE + RISE, 1.1 * amplitude), (ABOVE + RISE + beats.FALL, 0),
                           (BELOW, 0), (BELOW + RISE, 0.9 * amplitude), (BELOW + RISE + beats.FALL, 0)])
        times = merged(beat_times([ABOVE], trip=BEAT_EDGES), beat_times([BELOW], trip=None))
        confirm_run(folder, probe, times)
        time, (det, supply, aout, mid) = read_wrdata(folder / "confirm.txt", 4)
        confirmed = confirms(time, det, supply)
        before = (aout - mid)[time < ABOVE][-1]
        if abs(before - rest) > START_TOLERANCE:
            raise StateError(f"the confirming run has AOUT {before * 1e3:.4g} mV from MID before the first beat, "
                             f"not at its rest of {rest * 1e3:.4g} mV")
        first = (time >= ABOVE) & (time < BELOW)
        moved = (aout - mid)[first].max() - rest
    except (SimulationError, WaveformError, ValueError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    print(f"chain_gain = {gain:.6g}")
    print(f"beat_gain = {per_beat:.6g}")
    print(f"aout_rest_mv = {rest * 1e3:.6g}")
    print(f"servo_b_offset_mv = {servo_b * 1e3:.6g}")
    print(f"cmp_offset_mv = {(rest - trip) * 1e3:.6g}")
    print(f"hysteresis_mv = {(release - trip) * 1e3:.6g}")
    print(f"trip_mv = {aout_trip * 1e3:.6g}")
    print(f"trip_above_rest_mv = {(dth - trip) * 1e3:.6g}")
    print(f"thr_uv = {amplitude * 1e6:.6g}")
    print(f"beat_gain_tran = {moved / (1.1 * amplitude):.6g}")
    print(f"confirm = {confirmed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
