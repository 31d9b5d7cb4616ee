"""The channel as a linear system: its response to a beat, from the .ac sweep of the chain."""

import numpy as np

from . import beats

RATE = 40e3
SPAN = 4.0
RISE = 2.5e-3
ONSET = 0.5


def response_on(frequency, response, bins):
    """The complex response of a sweep, interpolated onto `bins` (Hz).

    Magnitude is interpolated in log-log and phase, unwrapped, in log frequency. Outside the
    sweep the response is taken as zero, so the sweep must cover the band in which the chain
    passes anything: its DC blocking and its band limit.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the sweep needs rising, positive frequencies")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("the sweep's response must be finite and nowhere exactly zero")
    inside = (bins >= frequency[0]) & (bins <= frequency[-1])
    log_bins = np.log(bins[inside])
    magnitude = np.exp(np.interp(log_bins, np.log(frequency), np.log(np.abs(response))))
    phase = np.interp(log_bins, np.log(frequency), np.unwrap(np.angle(response)))
    result = np.zeros(bins.shape, complex)
    result[inside] = magnitude * np.exp(1j * phase)
    return result


def filtered(frequency, response, signal, rate=RATE):
    """`signal`, sampled at `rate` and taken as periodic, through the swept response."""
    bins = np.fft.rfftfreq(signal.size, 1 / rate)
    return np.fft.irfft(np.fft.rfft(signal) * response_on(frequency, response, bins), signal.size)


def beat_gain(frequency, response, rise=RISE, fall=beats.FALL):
    """AOUT's peak above rest per unit peak of a triangular electrode beat.

    The beat stands alone in a 4 s record, long enough for the DC servos' tails to die out
    before the record wraps around.
    """
    time = np.arange(int(SPAN * RATE)) / RATE
    output = filtered(frequency, response, beats.waveform(time, 1.0, rise, ONSET))
    return float(output.max())


def midband(frequency, response, at=120.0):
    """The response's magnitude at `at` Hz, interpolated in log-log."""
    return float(np.abs(response_on(frequency, response, np.array([at]))[0]))
