"""Seeded beat trains through the channel model: detection rate and dynamic range."""

import numpy as np
from scipy import fft, signal

from .. import beats
from ..measure import gaussian_noise

# 20 samples on the shortest rise, and every beat corner falls on a sample
RATE = 10e3
WARP = 120.0
FLOOR = 0.99
LARGEST = {"hi": 2e-3, "lo": 8e-3}
CHUNK = 1 << 20
COARSE = 10
RESOLUTION = 1.01


def discretise(transfer, rate=RATE, warp=WARP):
    """Second-order sections of `transfer` at `rate`, bilinear with the frequency `warp` exact.

    The transfer goes through its poles and zeros and the bilinear map pole by pole, rather than
    through one polynomial in z, because the servos' poles near 5 Hz sit within 0.4% of z = 1.
    """
    if transfer.ninputs != 1 or transfer.noutputs != 1:
        raise ValueError("the channel's transfer must have one input and one output")
    numerator = np.trim_zeros(np.atleast_1d(np.asarray(transfer.num[0][0], float)), "f")
    denominator = np.trim_zeros(np.atleast_1d(np.asarray(transfer.den[0][0], float)), "f")
    if numerator.size == 0 or denominator.size == 0 or numerator.size > denominator.size:
        raise ValueError("the channel's transfer must be proper and not zero")
    zeros, poles, gain = signal.tf2zpk(numerator, denominator)
    if np.any(poles.real >= 0):
        raise ValueError("the channel's transfer has a pole on or right of the imaginary axis")
    if not 0 < warp < rate / 2:
        raise ValueError(f"the warp frequency {warp:g} Hz must lie below half the rate {rate:g} Hz")
    warped_rate = np.pi * warp / np.tan(np.pi * warp / rate)
    return signal.zpk2sos(*signal.bilinear_zpk(zeros, poles, gain, warped_rate))


def samples(seconds, rate=RATE):
    count = seconds * rate
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"{seconds:g} s is not a whole number of samples at {rate:g} Hz")
    return int(round(count))


def unit_train(count, rate=RATE):
    """`count` beats of 1 V at the electrode, rise times cycling, from time 0 to the last slot's end."""
    length = samples(beats.FIRST + beats.PERIOD * count, rate) + 1
    time = np.arange(length) / rate
    index = np.clip(np.floor((time - beats.FIRST) / beats.PERIOD).astype(int), 0, count - 1)
    rise = np.asarray(beats.RISES)[index % len(beats.RISES)]
    return time, beats.waveform(time, 1.0, rise, beats.onsets(count)[index])


def check_noise(frequency, density):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("the noise frequencies and densities must be two arrays of equal length, at least two points")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a noise density must be finite and not negative")
    return frequency, density


def check_output_curve(channel):
    linear = np.asarray(channel.output_linear, float)
    actual = np.asarray(channel.output_actual, float)
    if linear.ndim != 1 or linear.shape != actual.shape or linear.size < 2:
        raise ValueError("the output curve must be two arrays of equal length, at least two points")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(actual))):
        raise ValueError("the output curve must be finite")
    if np.any(np.diff(linear) <= 0) or np.any(np.diff(actual) < 0):
        raise ValueError("the output curve must rise monotonically")
    return linear, actual


def check_levels(trip, release):
    if not (np.isfinite(trip) and np.isfinite(release)):
        raise ValueError("the trip and release levels must be finite")
    if not trip > release:
        raise ValueError(f"the trip level ({trip:g} V) must lie above the release level ({release:g} V)")


def comparator(excursion, trip, release, level=False):
    """DET at each sample of `excursion`, starting from `level`: high from trip, low again from release."""
    check_levels(trip, release)
    excursion = np.asarray(excursion, float)
    event = np.zeros(excursion.size, np.int8)
    event[excursion >= trip] = 1
    event[excursion <= release] = -1

    # carry the last decided sample forward
    last = np.where(event != 0, np.arange(excursion.size), -1)
    np.maximum.accumulate(last, out=last)
    return np.where(last >= 0, event[np.maximum(last, 0)] > 0, level)


def rising_edges(det, level=False):
    """Sample indices at which DET goes high, given its level before the first sample."""
    before = np.concatenate(([level], det[:-1]))
    return np.flatnonzero(det & ~before)


def slot_counts(edges, count, rate=RATE):
    """DET rising edges in each beat's 250 ms slot from its onset; edges before the first onset are not counted."""
    first, period = samples(beats.FIRST, rate), samples(beats.PERIOD, rate)
    slot = (np.asarray(edges) - first) // period
    slot = slot[(slot >= 0) & (slot < count)]
    return np.bincount(slot, minlength=count)


class Train:
    """One seeded train of `count` beats through a channel, reused for every amplitude.

    The transfer is linear, so AOUT's linear excursion is the amplitude times the unit train's
    response plus the noise's response; only the output curve and the comparator are run again for
    each amplitude. Every amplitude therefore sees the same noise.
    """

    def __init__(self, channel, count, seed, rate=RATE):
        if int(count) != count or count < 1:
            raise ValueError(f"the beat count must be a positive whole number, not {count}")
        self.count, self.rate = int(count), rate
        self.linear, self.actual = check_output_curve(channel)
        check_levels(channel.trip, channel.release)
        self.trip, self.release = float(channel.trip), float(channel.release)
        frequency, density = check_noise(channel.noise_frequency, channel.noise_density)

        sections = discretise(channel.transfer, rate)
        _, unit = unit_train(self.count, rate)
        self.unit = signal.sosfilt(sections, unit)
        length = fft.next_fast_len(unit.size, real=True)
        noise = gaussian_noise(frequency, density, rate, length, seed)[:unit.size]
        self.noise = signal.sosfilt(sections, noise)

    def counts(self, amplitude, progress=None):
        """DET rising edges in each beat's slot for beats of `amplitude` at the electrode."""
        level, edges = False, []
        for start in range(0, self.unit.size, CHUNK):
            stop = min(start + CHUNK, self.unit.size)
            linear = amplitude * self.unit[start:stop] + self.noise[start:stop]
            det = comparator(np.interp(linear, self.linear, self.actual), self.trip, self.release, level)
            edges.append(start + rising_edges(det, level))
            level = bool(det[-1])
            if progress:
                progress(stop / self.unit.size)
        return slot_counts(np.concatenate(edges), self.count, self.rate)

    def rate_at(self, amplitude, progress=None):
        return float(np.mean(self.counts(amplitude, progress) == 1))

    def threshold(self):
        """The smallest amplitude at which every noiseless beat reaches the trip level."""
        first, period = samples(beats.FIRST, self.rate), samples(beats.PERIOD, self.rate)
        slots = self.unit[first:first + period * self.count].reshape(self.count, period)
        peak = slots.max(axis=1).min()
        if peak <= 0:
            raise ValueError("the channel's response to a beat never rises above its rest")
        return float(np.interp(self.trip, self.actual, self.linear)) / peak


def check_amplitudes(amplitudes):
    amplitudes = np.atleast_1d(np.asarray(amplitudes, float))
    if amplitudes.ndim != 1 or amplitudes.size == 0:
        raise ValueError("give at least one amplitude")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise ValueError("an amplitude must be finite and not negative")
    return amplitudes


def detection_rate(channel, amplitudes, beats, seed, progress=None):
    """Fraction of `beats` beats detected exactly once, for each amplitude (V at the electrode).

    `progress`, when given, is called with a line of text as the run goes on.
    """
    amplitudes = check_amplitudes(amplitudes)
    train = Train(channel, beats, seed)
    rates = np.empty(amplitudes.size)
    for index, amplitude in enumerate(amplitudes):
        report = None
        if progress:
            def report(fraction, index=index, amplitude=amplitude):
                progress(f"amplitude {index + 1} of {amplitudes.size} ({volts(amplitude)}): {fraction:.0%} of the train")
        rates[index] = train.rate_at(amplitude, report)
    return rates


def span(amplitudes, rates, floor=FLOOR):
    """(low, high) of the run of amplitudes detected in at least `floor` of beats that starts at the first such one.

    NaN for both when no amplitude reaches the floor.
    """
    order = np.argsort(amplitudes)
    amplitudes, passing = np.asarray(amplitudes, float)[order], np.asarray(rates, float)[order] >= floor - 1e-12
    if not passing.any():
        return float("nan"), float("nan")
    first = int(np.argmax(passing))
    failing = np.flatnonzero(~passing[first:])
    last = first + failing[0] - 1 if failing.size else amplitudes.size - 1
    return float(amplitudes[first]), float(amplitudes[last])


def sweep(channel, beats, seed, progress=None, extra=()):
    """Rates over a sweep from half the noiseless threshold up to the range's largest event.

    The sweep takes ten amplitudes a decade; each end of the detected span is then narrowed by
    bisection to 1%. Returns (amplitudes, rates, low, high), amplitudes in rising order, including
    any `extra` amplitudes.
    """
    if channel.range_name not in LARGEST:
        raise ValueError(f"unknown range {channel.range_name!r}: the ranges are {', '.join(LARGEST)}")
    largest = LARGEST[channel.range_name]
    train = Train(channel, beats, seed)
    start = min(train.threshold() / 2, largest)
    steps = max(1, int(np.ceil(COARSE * np.log10(largest / start))))
    grid = list(np.geomspace(start, largest, steps + 1)) if start < largest else [largest]
    extra = list(check_amplitudes(extra)) if len(extra) else []
    results = {}

    def measure(amplitude):
        if amplitude not in results:
            results[amplitude] = train.rate_at(amplitude)
            if progress:
                progress(f"sweep point {len(results)}: {volts(amplitude)} detected once in {results[amplitude]:.2%} of beats")
        return results[amplitude] >= FLOOR - 1e-12

    for amplitude in grid + extra:
        measure(amplitude)
    low, high = span(grid, [results[amplitude] for amplitude in grid])

    # narrow each end between the coarse point inside the span and its neighbour outside
    if np.isfinite(low):
        index = grid.index(low)
        if index > 0:
            low = bisect(measure, grid[index - 1], low, passing_above=True)
        index = grid.index(high)
        if index < len(grid) - 1:
            high = bisect(measure, high, grid[index + 1], passing_above=False)

    amplitudes = np.array(sorted(results))
    return amplitudes, np.array([results[amplitude] for amplitude in amplitudes]), low, high


def bisect(passes, below, above, passing_above):
    """The end of the passing span between `below` and `above`, to within a ratio of RESOLUTION."""
    while above / below > RESOLUTION:
        middle = float(np.sqrt(below * above))
        if passes(middle) == passing_above:
            above = middle
        else:
            below = middle
    return above if passing_above else below


def dynamic_range(channel, beats, seed, progress=None):
    """(low, high): the span of amplitudes (V at the electrode) detected exactly once in at least 99% of beats."""
    _, _, low, high = sweep(channel, beats, seed, progress)
    return low, high


def volts(value):
    """An amplitude in uV or mV, as the tables print it."""
    if abs(value) < 1e-3:
        return f"{value * 1e6:.4g} uV"
    return f"{value * 1e3:.4g} mV"
