"""THD at AOUT for a sine at the electrode, through the channel model."""

import numpy as np
from scipy import signal

from ..measure import thd_percent
from .trains import check_output_curve, discretise

PERIODS = 6
HARMONICS = 9
POINTS = 64 * (HARMONICS + 1)
SETTLING = 25


def thd(channel, amplitude, frequency=120.0):
    """THD in percent of AOUT's actual excursion for a sine of `amplitude` peak at the electrode.

    The sine runs through the discretised transfer from rest until the slowest pole has decayed by
    25 time constants, and then for six more periods. The rate is 640 samples a period, so that the
    analysis grid of thd_percent falls on the samples and nothing is interpolated.
    """
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise ValueError(f"the amplitude must be positive, not {amplitude:g} V")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"the frequency must be positive, not {frequency:g} Hz")
    linear, actual = check_output_curve(channel)
    rate = POINTS * frequency
    sections = discretise(channel.transfer, rate, warp=frequency)

    slowest = np.min(np.abs(channel.transfer.poles().real))
    start = np.ceil(SETTLING / slowest * frequency) / frequency
    count = int(round((start + PERIODS / frequency) * rate)) + 1
    time = np.arange(count) / rate
    excursion = signal.sosfilt(sections, amplitude * np.sin(2 * np.pi * frequency * time))
    return thd_percent(time, np.interp(excursion, linear, actual), frequency, start, PERIODS, HARMONICS)
