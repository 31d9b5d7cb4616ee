"""mc: the input-referred detection threshold of one mismatch sample, high range.

One run at rest gives AOUT's offset, the channel's response and the comparator's trip point (a
DC sweep of VTH with AOUT at rest). The threshold at AOUT is the trip level above rest; divided
by the peak that a unit beat (2.5 ms rise) gives through the measured response, it is the beat
amplitude that just trips. One short transient confirms: a beat of 1.1 times that amplitude
gives a pulse, and one of 0.9 times gives none.
"""

import sys
from pathlib import Path

import numpy as np

from . import beats
from .measure import detections
from .spice import SimulationError, corner_deck, printed, run, setting
from .waveform import WaveformError, read_wrdata

RISE = 2.5e-3
THRESHOLD = Path(__file__).resolve().parent.parent / "benches" / "threshold.spice"


def beat_peak(frequency, response, rate=20e3, span=4.0):
    """Peak at AOUT for a beat of unit amplitude, through a measured complex response."""
    time = np.arange(int(span * rate)) / rate
    bins = np.fft.rfftfreq(time.size, 1 / rate)
    gain = np.interp(bins, frequency, response.real, left=0, right=0) + 1j * np.interp(bins, frequency, response.imag, left=0, right=0)
    gain[0] = 0
    output = np.fft.irfft(np.fft.rfft(beats.waveform(time, 1.0, RISE, onset=1.0)) * gain, time.size)
    return output.max()


def trip_point(sweep, det, supply):
    """The VTH offset (from MID) at which DET first goes high as the sweep lowers VTH."""
    high = np.nonzero(det / supply > 0.5)[0]
    if high.size == 0 or high[0] == 0:
        raise SimulationError("DET never switched during the threshold sweep, or was high from its start")
    return sweep[high[0]]


def main():
    folder = Path(setting("DIR"))
    try:
        log = run("mc_rest", corner_deck(f"""* mc: rest, response and trip point, high range
.param range_level=1
.include {THRESHOLD}
Vsig ESIG VREF dc 0 ac 1
.control
op
let aout_rest = v(aout) - v(mid)
print aout_rest
ac dec 40 0.1 10k
let response = v(aout) - v(vref)
wrdata response.txt real(response) imag(response)
dc Vth 0.035 -0.015 -0.0002
wrdata trip.txt v(det) v(vdd)
.endc"""), folder)
        rest = printed(log, "aout_rest")
        frequency, (real, imaginary) = read_wrdata(folder / "response.txt", 2)
        sweep, (det, supply) = read_wrdata(folder / "trip.txt", 2)
        response = real + 1j * imaginary
        trip = trip_point(sweep, det, supply)
        above_rest = float(setting("DTH")) - trip
        threshold = above_rest / beat_peak(frequency, response)
        points = beats.pwl([(0, 0), (0.35, 0), (0.35 + RISE, 1.1 * threshold), (0.35 + RISE + beats.FALL, 0),
                            (0.60, 0), (0.60 + RISE, 0.9 * threshold), (0.60 + RISE + beats.FALL, 0)])
        run("mc_confirm", corner_deck(f"""* mc: confirming beats at 1.1 and 0.9 times the threshold
.param range_level=1
.include {THRESHOLD}
Vsig ESIG VREF {points}
.control
save v(det) v(vdd)
tran 50u 0.85 0 0.5m
wrdata confirm.txt v(det) v(vdd)
.endc"""), folder)
        time, (det, supply) = read_wrdata(folder / "confirm.txt", 2)
    except (SimulationError, WaveformError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    above, _ = detections(time, det / supply, 0.5, [0.35], 0.25, 0.3)
    below = detections(time, det / supply, 0.5, [0.60], 0.25, 0.6)[0]
    gain = abs(np.interp(120, frequency, response.real) + 1j * np.interp(120, frequency, response.imag))
    print(f"thr_uv = {threshold * 1e6:.6g}")
    print(f"gain = {gain:.6g}")
    print(f"aout_rest_mv = {rest * 1e3:.6g}")
    print(f"cmp_offset_mv = {(rest - trip) * 1e3:.6g}")
    print(f"confirm = {int(above == 1 and below == 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
