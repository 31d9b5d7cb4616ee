"""Figures taken from simulated waveforms and spectra: THD, DET pulses and latency, noise."""

import numpy as np


def thd_percent(time, value, frequency, start, periods, harmonics=9):
    """Total harmonic distortion of `value` over whole periods from `start`, in percent.

    The window holds exactly `periods` periods of `frequency`; it is resampled on a uniform grid
    (the simulator's steps are not uniform) and transformed, so the fundamental and its
    harmonics fall on exact bins.
    """
    stop = start + periods / frequency
    if periods < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    points = 64 * periods * (harmonics + 1)
    grid = start + np.arange(points) * (stop - start) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value))) / points
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("no fundamental: the output does not move at the test frequency")
    overtones = spectrum[[periods * order for order in range(2, harmonics + 2)]]
    return 100 * np.sqrt(np.sum(overtones ** 2)) / fundamental


def fundamental(time, value, frequency, start, periods):
    """Peak amplitude of `value` at `frequency`, over whole periods from `start`."""
    stop = start + periods / frequency
    if periods < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    points = 256 * periods
    grid = start + np.arange(points) * (stop - start) / points
    return 2 * np.abs(np.fft.rfft(np.interp(grid, time, value))[periods]) / points


def rising_edges(time, logic, threshold):
    """Times at which `logic` crosses `threshold` upwards, interpolated between samples."""
    above = logic > threshold
    where = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - logic[where]) / (logic[where + 1] - logic[where])
    return time[where] + share * (time[where + 1] - time[where])


def detections(time, logic, threshold, onsets, window, count_from):
    """DET pulses and the worst beat latency.

    Returns (pulses, latency): pulses counts rising edges from `count_from` to the end of the run;
    latency is the longest time from a beat's onset to the first edge within its own window,
    or the window's length where a beat has none.
    """
    edges = rising_edges(time, logic, threshold)
    pulses = int(np.sum(edges >= count_from))
    latency = 0.0
    for onset in onsets:
        inside = edges[(edges >= onset) & (edges < onset + window)]
        latency = max(latency, inside[0] - onset if inside.size else window)
    return pulses, latency


def band_rms(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from `low` to `high`.

    The density is interpolated in log-log over the band, so a sweep in decades is integrated
    accurately; the band must lie inside the sweep.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if low >= high or low < frequency[0] or high > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("a noise density must be finite and not negative")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))


def gaussian_noise(frequency, density, rate, count, seed):
    """`count` samples at `rate` of Gaussian noise whose one-sided density follows `density`.

    White noise from a fixed seed is shaped in the frequency domain; outside the given sweep the
    density is taken as zero.
    """
    generator = np.random.default_rng(seed)
    bins = np.fft.rfftfreq(count, 1 / rate)
    shape = np.interp(bins, frequency, density, left=0.0, right=0.0)
    white = np.fft.rfft(generator.standard_normal(count))
    return np.fft.irfft(white * shape * np.sqrt(rate / 2), count)


def spectral_moments(frequency, density):
    """Zeroth and second moments (V^2 and V^2 Hz^2) of a one-sided noise density per root hertz.

    The density is integrated over the sweep with the trapezoid rule on its own points.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise sweep needs at least two rising frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("a noise density must be finite and not negative")
    power = density ** 2
    m0 = float(np.trapezoid(power, frequency))
    m2 = float(np.trapezoid(power * frequency ** 2, frequency))
    if m0 <= 0:
        raise ValueError("the noise density is zero over the whole sweep")
    return m0, m2


def upcrossing_rate(frequency, density, level):
    """Rice's expected rate (per second) at which Gaussian noise of this density crosses `level` upwards.

    rate = sqrt(m2/m0) exp(-level^2 / (2 m0)), with the moments taken over frequency in hertz;
    the same as (1/2 pi) sqrt(m2/m0) exp(...) with moments over angular frequency.
    """
    m0, m2 = spectral_moments(frequency, density)
    return np.sqrt(m2 / m0) * np.exp(-np.asarray(level, float) ** 2 / (2 * m0))


def settling(time, value, band, quiet):
    """(time, level): when `value` last leaves `band` about its quiet level, and that level.

    The quiet level is the mean over the last `quiet` seconds of the run, in which the value must
    already stay within a fifth of the band, or the run is too short to tell.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    tail = time >= time[-1] - quiet
    if quiet <= 0 or tail.sum() < 2 or tail.all():
        raise ValueError(f"the quiet window of {quiet:g} s does not fit the run")
    level = float(value[tail].mean())
    if np.ptp(value[tail]) > 0.2 * band:
        raise ValueError(f"the value still moves by {np.ptp(value[tail]):.3g} over the last {quiet:g} s: "
                         "the run ends before it settles")
    outside = np.flatnonzero(np.abs(value - level) > band)
    if outside.size == 0:
        return float(time[0]), level
    last = outside[-1]
    if last + 1 >= time.size:
        raise ValueError("the value is outside the band at the end of the run")
    edge = level + np.sign(value[last] - level) * band
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + share * (time[last + 1] - time[last])), level
