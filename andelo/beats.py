"""Beat trains on the electrode: triangular beats, 250 ms apart from 350 ms."""

import numpy as np

FIRST = 0.350
PERIOD = 0.250
FALL = 13e-3
RISES = (2.0e-3, 2.2e-3, 2.4e-3, 2.6e-3, 2.8e-3, 3.0e-3)


def onsets(count):
    return FIRST + PERIOD * np.arange(count)


def pwl_points(amplitudes):
    """(time, value) corners of a train with one beat of each amplitude, rise times cycling 2.0 to 3.0 ms."""
    points = [(0.0, 0.0)]
    for index, (onset, amplitude) in enumerate(zip(onsets(len(amplitudes)), amplitudes)):
        rise = RISES[index % len(RISES)]
        points += [(onset, 0.0), (onset + rise, amplitude), (onset + rise + FALL, 0.0)]
    return points


def waveform(time, amplitude, rise, onset=0.0):
    """One triangular beat sampled at `time`."""
    up = (time - onset) / rise
    down = 1 - (time - onset - rise) / FALL
    return amplitude * np.clip(np.minimum(up, down), 0, None)


def pwl(points):
    """An ngspice PWL body, one corner a line."""
    return "PWL(\n" + "\n".join(f"+ {time:.9g} {value:.9g}" for time, value in points) + ")"
