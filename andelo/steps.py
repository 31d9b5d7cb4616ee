"""Step control for chain transients: a zero-volt PWL source whose corners are breakpoints.

A step of 0.5 ms taken into the comparator's regenerative edge ends in NaN (Newton's iterates run
to kilovolts, and the OSDI models restart every smaller retry from there). ngspice stops at every
corner of a PWL source and cuts the next step to a tenth of the gap to the following corner, so
a source with corners every SPACING keeps the step short wherever DET can switch.

    python3 -m andelo.steps            # rewrite the bench includes in benches/
    python3 -m andelo.steps --check    # fail if a committed include differs
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import beats

BENCHES = Path(__file__).resolve().parent.parent / "benches"

POWER_UP = (0.0, 10e-3)
AFTER_ONSET = (0.5e-3, 10e-3)
SPACING = 100e-6

TRIP = (1e-3, 7e-3)
TRIP_SPACING = 20e-6
"""Within each beat's window, where the beats trip and the smaller ones release: trips 1.05 to 1.25 ms
after onset for 8 mV and 2.9 to 3.6 ms for 200 uV, releases 3.4 to 6.2 ms for 1.2 mV in the low range. With corners 100 us apart tb200_hi at ss_cold stopped at the fifth beat's trip, and with
50 us through the whole window at the second beat's release; 20 us from 2 ms ran it to its end, and
tb8_lo at ss_hot then stopped at the fourth beat's trip (1.1 ms after onset), which 20 us from 1 ms
ran through. With the symmetrical servo B and the start-up boost, tb_lo at ss_cold stopped at the
sixth beat's release (6.2 ms after onset) with corners 100 us apart there, and ran to its end with
20 us up to 8 ms."""

EDGES = ((1.5e-3, 3.3e-3), (4.5e-3, 7e-3))
"""The same spacing for the 300 uV (high range) and 1.2 mV (low range) beats, only where they trip
and release: at the four corners their trips fall 1.83 to 2.85 ms after the onset and their
releases 4.91 to 6.56 ms after it. The quarter beats never switch DET, so their runs get no
corners after the settling: a quarter beat that did switch it would stop the run, and the row
would then fail for want of a figure."""

SMALLEST_EDGES = ((2.1e-3, 3.9e-3), (4.6e-3, 6.7e-3))
"""200 uV beats, high range: trips 2.40 to 3.58 ms, releases 4.92 to 6.34 ms after the onset."""

LARGEST_EDGES = ((0.7e-3, 1.6e-3), (4.8e-3, 7e-3))
KICK = (10e-3, 45e-3)
"""8 mV beats, low range: trips 0.92 to 1.25 ms, releases 5.19 to 6.69 ms after the onset. Their
kick at the end of the fall peaks 10.5 to 11.7 mV above VREF, 20 to 37 ms after the onset, under
the trip but close enough to it that tb8_lo at ff_hot stopped 18.4 ms after the third onset in
steps of 2 ms. Corners 0.5 ms apart take the runs through the kick."""

SETTLING = (10e-3, 50e-3)
SETTLING_SPACING = 0.5e-3
"""Detection runs take steps of up to 2 ms between the beats. Just after the power-up window the
channel still settles fast (AOUT 20 mV off VREF at 10 ms, moving 3 mV a millisecond), and there
tb200_hi at ss_cold stopped at 16.9 ms after two 2 ms steps. Corners 0.5 ms apart up to 50 ms
keep the steps there at the earlier largest step, and the run then reached its end."""

# The amp bench ramps its supply over 5 ms and then turns on its bias currents, where it stopped
# ('timestep too small' 0.07 to 0.18 ms later at tt and ss_cold) without corners.
AMP_POWER_UP = (0.0, 15e-3)
AMP_TURN_ON = (5e-3, 6e-3)

# idd.sp drops RANGE to the low range here
RANGE_SWITCH = 0.3
AFTER_SWITCH = (0.0, 10e-3)


def windows(onsets, power_up=POWER_UP, after_onset=AFTER_ONSET):
    """(start, stop) spans in which DET can switch: the power-up, and each beat's trip and release."""
    spans = [tuple(power_up)] if power_up else []
    spans += [(onset + after_onset[0], onset + after_onset[1]) for onset in onsets]
    spans.sort()
    for (_, stop), (start, _) in zip(spans, spans[1:]):
        if start < stop:
            raise ValueError(f"step windows overlap at {start:g} s")
    return spans


def corners(spans, spacing=SPACING):
    """Corner times every `spacing` through each span, both ends included."""
    if spacing <= 0:
        raise ValueError("the corner spacing must be positive")
    times = []
    for start, stop in spans:
        if stop <= start or start < 0:
            raise ValueError(f"a step window must run forwards from t >= 0, not {start:g} to {stop:g} s")
        count = int(round((stop - start) / spacing))
        times.extend(start + spacing * np.arange(count + 1))
    times = np.unique(np.round(times, 12))
    return times


def source(times, name="steps"):
    """A zero-volt PWL source on its own bench node, one corner at each of `times`."""
    if len(times) == 0:
        raise ValueError("no corner times")
    if times[0] > 0:
        times = np.concatenate(([0.0], times))
    body = "\n".join(f"+ {time:.9g} 0" for time in times)
    return (f"V{name} {name.upper()} 0 PWL(\n{body})\n"
            f"R{name} {name.upper()} 0 1meg\n")


TURN_ON = (0.0, 1e-3)
FINE_SPACING = 10e-6
"""The fixture's supply is up at 100 us and IBIAS at 200 us, and the bias tree's mirrors turn on
just after. With the chain's 20 fF shunt a 27 us step there was followed by one that ended in NaN
(tb_lo at ss_cold, 0.25 ms), so the turn-on gets corners ten times closer."""


def merged(*groups):
    """Corner times of several groups, sorted, each once."""
    return np.unique(np.round(np.concatenate(groups), 12))


def power_up_times(power_up=POWER_UP, turn_on=TURN_ON):
    """Corners through a power-up, FINE_SPACING apart through the bias turn-on."""
    return merged(corners([power_up]), corners([turn_on], FINE_SPACING))


def spans_of(trip):
    """`trip` as a list of (start, stop) spans after an onset: one span, several, or none."""
    if not trip:
        return []
    return [tuple(trip)] if np.ndim(trip) == 1 else [tuple(span) for span in trip]


def beat_times(onsets, after_onset=AFTER_ONSET, trip=TRIP):
    """Corners after each beat onset, TRIP_SPACING apart in each span of `trip` (one or several)."""
    fine = [corners(windows(onsets, None, span), TRIP_SPACING) for span in spans_of(trip)]
    return merged(corners(windows(onsets, None, after_onset)), *fine)


def train_times(onsets, after_onset=AFTER_ONSET, trip=TRIP):
    """Corners through the power-up and after each of these beat onsets."""
    return merged(power_up_times(), beat_times(onsets, after_onset, trip))


def labelled(onsets, power_up=POWER_UP, after_onset=AFTER_ONSET, reason="beat at {ms:g} ms: trip and release",
             trip=TRIP, turn_on=TURN_ON, swing="power-up, where AOUT swings from rail to rail and DET follows",
             settling=None, kick=None):
    """windows() as (span, spacing, reason) entries, for an include and its comments."""
    spans = windows(onsets, power_up, after_onset)
    named = []
    if power_up:
        spans.pop(0)
        named = [(turn_on, FINE_SPACING, "supply and bias turn-on"),
                 (power_up, SPACING, swing)]
        if settling:
            if settling[0] < power_up[1] or (spans and settling[1] > spans[0][0]):
                raise ValueError(f"the settling window {settling[0]:g} to {settling[1]:g} s must lie between "
                                 "the power-up and the first beat")
            named.append((settling, SETTLING_SPACING, "settling after the power-up, between steps of up to 2 ms"))
    for span, onset in zip(spans, sorted(onsets)):
        named.append((span, SPACING, reason.format(ms=onset * 1e3)))
        for start, stop in spans_of(trip):
            named.append(((onset + start, onset + stop), TRIP_SPACING, "where the beats trip or release"))
        if kick:
            named.append(((onset + kick[0], onset + kick[1]), SETTLING_SPACING, "the kick after the beat's fall"))
    return named


TIME_LINE = """
* The run's time for CI's sum per bench. This ngspice has no getrusage, so it prints elapsed time.
* The deck includes this file after its own .control, so that this one runs last.
.control
rusage totalcputime
.endc
"""


def include(named, name="steps"):
    """A bench include for these (span, spacing, reason) windows."""
    lines = ["* Step control, written by python3 -m andelo.steps from its own tables: rewrite it there.",
             "* Corners of a zero-volt source on a bench node outside the IP, so that no long step is",
             "* taken into a DET edge:"]
    lines += [f"*   {start * 1e3:g} to {stop * 1e3:g} ms every {spacing * 1e6:g} us, {reason}"
              for (start, stop), spacing, reason in named]
    times = merged(*(corners([span], spacing) for span, spacing, _ in named))
    return "\n".join(lines) + "\n" + source(times, name) + TIME_LINE


def includes():
    """{file name in benches/: text} for every deck that includes a step control file."""
    train = beats.onsets(len(beats.RISES))
    return {
        "steps.spice": include(labelled(train, trip=EDGES, settling=SETTLING)),
        "steps_smallest.spice": include(labelled(train, trip=SMALLEST_EDGES, settling=SETTLING)),
        "steps_largest.spice": include(labelled(train, trip=LARGEST_EDGES, settling=SETTLING, kick=KICK)),
        "steps_quarter.spice": include(labelled([], settling=SETTLING)),
        "steps_power_up.spice": include(labelled([])),
        "steps_amp.spice": include(labelled([], power_up=AMP_POWER_UP, turn_on=AMP_TURN_ON,
                                                swing="power-up, where AOUT swings from rail to rail")),
        "steps_range.spice": include(labelled([RANGE_SWITCH], after_onset=AFTER_SWITCH,
                                              reason="RANGE falls at {ms:g} ms and AOUT steps", trip=None))
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andelo.steps")
    parser.add_argument("--check", action="store_true", help="compare the committed includes instead of writing them")
    args = parser.parse_args(argv)
    stale = []
    for file_name, text in includes().items():
        path = BENCHES / file_name
        if args.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(file_name)
        else:
            path.write_text(text)
    if stale:
        print(f"andelo.steps: {', '.join(stale)} differ from the generator: run python3 -m andelo.steps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
