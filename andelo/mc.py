"""mc: the input-referred detection threshold of one mismatch sample, high range.

The sample's operating point is found from the nodesets of a settled power-up transient. At that
point an .ac sweep gives the chain's response, whose 120 Hz gain must be the channel's, and the
beat gain (AOUT's peak per unit beat) follows from it and the beat's shape. A DC sweep of VTH
down through AOUT's rest finds the comparator's trip. The threshold at AOUT is how far VTH had
to come down from its place, VREF + dth, before the comparator tripped; divided by the beat gain
it is the beat amplitude that just trips. One transient from that operating point (its node voltages held as initial conditions) confirms:
a beat of 1.1 times that amplitude gives exactly one pulse, and one of 0.9 times gives none.

The sweep is left out where the gain is not the channel's, since from a dead state each of its
points falls back to a transient operating point of its own (one sample ran for 14 minutes
before it was stopped).
"""

import sys
from pathlib import Path

import numpy as np

from . import beats
from .linear import RISE, beat_gain, midband
from .measure import rising_edges
from .spice import (GAIN_HIGH_RANGE, LINEAR, SimulationError, StateError, check_chain_gain, corner_deck, printed, run, settled_nodesets,
                    setting, steady_sources)
from .waveform import WaveformError, read_wrdata

# After 200 ms of power-up AOUT is still 9 to 28 mV above VREF and the servos are moving, and
# Newton failed from there in some samples. 400 ms, as in the noise bench, brings AOUT within about 2 mV.
SETTLE = 0.4
SWEEP = (0.006, 0.1e-3)
ABOVE, BELOW = 0.05, 0.25
STOP = 0.5
START_TOLERANCE = 1e-3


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


def main():
    folder = Path(setting("DIR"))
    dth = float(setting("DTH"))
    span, step = SWEEP
    low, high = GAIN_HIGH_RANGE
    try:
        nodesets = settled_nodesets(folder, 1, SETTLE)
        log = run("mc_point", corner_deck(f"""* mc: operating point, response and comparator trip, high range
.param range_level=1
Vsig ESIG VREF dc 0 ac 1
Vth VTH MID dc {{dth}}
{nodesets}
{LINEAR}
.control
op
wrnodev operating.txt
let aout_rest = v(aout) - v(mid)
let servo_b = v(aout) - v(vref)
echo aout_rest = $&aout_rest
echo servo_b = $&servo_b
let top = aout_rest + {span}
let bottom = aout_rest - {span}
set top = $&top
set bottom = $&bottom
ac dec 20 0.1 20k
let response = v(aout) - v(vref)
let magnitude = mag(response)
meas ac chain_gain find magnitude at=120
wrdata response.txt real(response) imag(response)
if chain_gain lt {low:g} | chain_gain gt {high:g}
  echo no sweep of VTH from a state that is not the channel's
else
  dc Vth $top $bottom {-step}
  wrdata sweep.txt v(det) v(vdd)
end
.endc"""), folder)
        gain = check_chain_gain(printed(log, "chain_gain"), log)
        rest, servo_b = printed(log, "aout_rest"), printed(log, "servo_b")
        frequency, (real, imaginary) = read_wrdata(folder / "response.txt", 2)
        response = real + 1j * imaginary
        check_chain_gain(midband(frequency, response), log)
        per_beat = beat_gain(frequency, response)
        sweep, (det, supply) = read_wrdata(folder / "sweep.txt", 2, falling=True)
        trip = trip_level(sweep, det, supply)
        amplitude = threshold(dth, trip, per_beat)

        probe = beats.pwl([(0, 0), (ABOVE, 0), (ABOVE + RISE, 1.1 * amplitude), (ABOVE + RISE + beats.FALL, 0),
                           (BELOW, 0), (BELOW + RISE, 0.9 * amplitude), (BELOW + RISE + beats.FALL, 0)])
        run("mc_confirm", corner_deck(f"""* mc: beats at 1.1 and 0.9 times the threshold, from the operating point
.param range_level=1
Vsig ESIG VREF dc 0 {probe}
Vth VTH MID dc {{dth}}
{(folder / "operating.txt").read_text()}
{LINEAR}
.control
{steady_sources(1)}
save v(det) v(vdd) v(aout) v(mid)
tran 50u {STOP} 0 0.5m
wrdata confirm.txt v(det) v(vdd) v(aout) v(mid)
.endc"""), folder)
        time, (det, supply, aout, mid) = read_wrdata(folder / "confirm.txt", 4)
        confirmed = confirms(time, det, supply)
        if abs(aout[0] - mid[0] - rest) > START_TOLERANCE:
            raise StateError(f"the confirming run starts with AOUT {(aout[0] - mid[0]) * 1e3:.4g} mV from MID, "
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
    print(f"trip_above_rest_mv = {(dth - trip) * 1e3:.6g}")
    print(f"thr_uv = {amplitude * 1e6:.6g}")
    print(f"beat_gain_tran = {moved / (1.1 * amplitude):.6g}")
    print(f"confirm = {confirmed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
