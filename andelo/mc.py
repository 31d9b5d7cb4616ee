"""mc: the input-referred detection threshold of one mismatch sample, high range.

One transient measures the sample: AOUT's rest after power-up, the peak above rest that a beat of
known amplitude gives (the chain is linear, so peak over amplitude is its beat gain), and the
comparator's trip point, found by lowering VTH slowly with AOUT at rest. The threshold at AOUT is
the trip level above rest; divided by the beat gain it is the beat amplitude that just trips. A
second short transient confirms: a beat of 1.1 times that amplitude gives a pulse, and one of 0.9
times gives none.
"""

import sys
from pathlib import Path

import numpy as np

from . import beats
from .measure import detections
from .spice import SimulationError, corner_deck, run, setting
from .waveform import WaveformError, read_wrdata

RISE = 2.5e-3
PROBE = 300e-6
REST = (0.30, 0.34)
SWEEP = (0.55, 0.75, 0.012, -0.012)


def measure_sample(time, aout, mid, det, supply, dth):
    """(threshold, beat gain, rest, comparator offset) from the measuring run, all in volts."""
    offset = aout - mid
    quiet = (time >= REST[0]) & (time <= REST[1])
    beat = (time >= 0.35) & (time <= 0.40)
    if not quiet.any() or not beat.any():
        raise WaveformError("the run does not cover the rest and beat windows")
    rest = offset[quiet].mean()
    gain = (offset[beat].max() - rest) / PROBE
    start, stop, high, low = SWEEP
    window = (time >= start) & (time <= stop)
    tripped = window & (det / supply > 0.5)
    if not window.any() or not tripped.any() or (det / supply > 0.5)[window][0]:
        raise WaveformError("DET did not switch during the threshold sweep, or was high at its start")
    when = time[tripped][0]
    trip = high + (low - high) * (when - start) / (stop - start)
    if gain <= 0:
        raise WaveformError("the probe beat did not move AOUT up")
    return (dth - trip) / gain, gain, rest, rest - trip


def main():
    folder = Path(setting("DIR"))
    dth = float(setting("DTH"))
    start, stop, high, low = SWEEP
    probe = beats.pwl([(0, 0), (0.35, 0), (0.35 + RISE, PROBE), (0.35 + RISE + beats.FALL, 0)])
    try:
        run("mc_measure", corner_deck(f"""* mc: rest, beat gain and trip point, high range
.param range_level=1
Vsig ESIG VREF {probe}
Vth VTH MID PWL(0 {high} {start} {high} {stop} {low})
.control
save v(aout) v(mid) v(det) v(vdd)
tran 50u {stop} 0 0.2m uic
wrdata measure.txt v(aout) v(mid) v(det) v(vdd)
.endc"""), folder)
        time, (aout, mid, det, supply) = read_wrdata(folder / "measure.txt", 4)
        threshold, gain, rest, offset = measure_sample(time, aout, mid, det, supply, dth)
        points = beats.pwl([(0, 0), (0.35, 0), (0.35 + RISE, 1.1 * threshold), (0.35 + RISE + beats.FALL, 0),
                            (0.60, 0), (0.60 + RISE, 0.9 * threshold), (0.60 + RISE + beats.FALL, 0)])
        run("mc_confirm", corner_deck(f"""* mc: confirming beats at 1.1 and 0.9 times the threshold
.param range_level=1
Vsig ESIG VREF {points}
Vth VTH MID {{dth}}
.control
save v(det) v(vdd)
tran 50u 0.85 0 0.5m uic
wrdata confirm.txt v(det) v(vdd)
.endc"""), folder)
        time, (det, supply) = read_wrdata(folder / "confirm.txt", 2)
    except (SimulationError, WaveformError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    above = detections(time, det / supply, 0.5, [0.35], 0.25, 0.3)[0]
    below = detections(time, det / supply, 0.5, [0.60], 0.25, 0.6)[0]
    print(f"thr_uv = {threshold * 1e6:.6g}")
    print(f"beat_gain = {gain:.6g}")
    print(f"aout_rest_mv = {rest * 1e3:.6g}")
    print(f"cmp_offset_mv = {offset * 1e3:.6g}")
    print(f"confirm = {int(above == 1 and below == 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
