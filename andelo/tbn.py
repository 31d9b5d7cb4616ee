"""tbn: the main function with noise, at one corner.

A .noise run gives the noise density at AOUT from every device of the channel, at an operating
point found from a settled power-up transient; its .ac must show the channel's gain. Devices are
silent in a transient, so a seeded Gaussian noise of that density is added in series with the
threshold: the comparator sees AOUT - VTH, so this is the same as noise on AOUT, and AOUT itself
stays noise-free in the run. The train is six 300 uV beats then six 75 uV beats, high range;
pulses are counted from 300 ms, and the latency is the worst over the full beats.

Beside the seeded count, Rice's formula gives the expected number of false crossings of VTH over
the counted part of the run, from the noise spectrum and the noise-free AOUT, outside the full
beats. It counts every upcrossing of AOUT's noise at its full bandwidth, so it errs high for a
comparator slower than the noise.

The seed is fixed; ANDELO_SEED sets another one (make tbn-seeds runs eight).
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import beats, steps
from .measure import band_rms, detections, gaussian_noise, upcrossing_rate
from .spice import (BENCHES, CHAIN_UNSHUNTED, SMALL_SIGNAL, SimulationError, check_chain_gain, corner_deck, printed, run,
                    settled_nodesets, setting)
from .waveform import WaveformError, read_wrdata

FULL, QUARTER, COUNT = 300e-6, 75e-6, 6
RATE = 4e3
SEED = 20261222
COUNT_FROM = 0.3
BEAT_SPAN = 0.05


def noise_spectrum(folder):
    """(frequency, AOUT density, input density, 120 Hz gain) of the settled channel, high range."""
    nodesets = settled_nodesets(folder, 1)
    log = run("tbn_noise", corner_deck(f"""* tbn: noise density at AOUT, high range
.param range_level=1
.include {BENCHES / 'threshold.spice'}
Vsig ESIG VREF dc 0 ac 1
{nodesets}
{SMALL_SIGNAL}
.control
ac dec 20 10 1k
let response = mag(v(aout) - v(vref))
meas ac chain_gain find response at=120
noise v(aout,vref) Vsig dec 20 0.1 20k
setplot noise1
wrdata aout_noise.txt onoise_spectrum inoise_spectrum
.endc""", chain=CHAIN_UNSHUNTED), folder)
    gain = check_chain_gain(printed(log, "chain_gain"), log)
    frequency, (output, inputs) = read_wrdata(Path(folder) / "aout_noise.txt", 2)
    return frequency, output, inputs, gain


def false_crossings(time, aout, mid, dth, frequency, density, onsets, count_from=COUNT_FROM, span=BEAT_SPAN):
    """Expected upcrossings of VTH from noise over the counted run, outside the first `span` of each full beat."""
    counted = time >= count_from
    for onset in onsets:
        counted &= ~((time >= onset) & (time < onset + span))
    if not counted.any():
        raise ValueError("no part of the run is counted for false crossings")
    rate = np.where(counted, upcrossing_rate(frequency, density, mid + dth - aout), 0.0)
    return float(np.trapezoid(rate, time))


def seeded_run(folder, frequency, output, dth, seed):
    """(pulses, latency, expected false crossings, injected rms, rms of the noise as the run followed it)."""
    stop = beats.FIRST + beats.PERIOD * 2 * COUNT
    samples = int(stop * RATE) + 1
    noise = gaussian_noise(frequency, output, RATE, samples, seed)
    train = beats.pwl(beats.pwl_points([FULL] * COUNT + [QUARTER] * COUNT))
    injected = ",\n".join(f"+ {k / RATE:.9g}, {value:.6g}" for k, value in enumerate(noise))
    run("tbn_tran", corner_deck(f"""* tbn: beats with noise at the threshold, high range
.param range_level=1
Vsig ESIG VREF {train}

* step windows through the power-up and the full beats; the quarter beats stay under VTH
{steps.source(steps.train_times(beats.onsets(COUNT), trip=steps.EDGES))}
Vth VTH THN {{dth}}

* A PWL source puts a breakpoint at each sample, and ngspice cuts the step after each one
* (about 4.5 steps a sample). The B source sets none, and a largest step of half a sample
* follows it; simulated_mvrms shows how closely.
Bnoise THN MID V = pwl(time,
{injected})
.control
save v(det) v(vdd) v(aout) v(mid) v(thn)
tran 50u {stop} 0 {0.5 / RATE:.6g} uic
wrdata tbn.txt v(det) v(vdd) v(aout) v(mid) v(thn)
.endc"""), folder)
    time, (det, supply, aout, mid, shifted) = read_wrdata(Path(folder) / "tbn.txt", 5)
    grid = np.arange(samples) / RATE
    seen = np.interp(grid[grid <= time[-1]], time, shifted - mid)
    pulses, latency = detections(time, det / supply, 0.5, beats.onsets(COUNT), beats.PERIOD, COUNT_FROM)
    expected = false_crossings(time, aout, mid, dth, frequency, output, beats.onsets(COUNT))
    return pulses, latency, expected, float(np.std(noise)), float(np.std(seen))


def main():
    try:
        folder = Path(setting("DIR"))
        dth = float(setting("DTH"))
        seed = int(os.environ.get("ANDELO_SEED", SEED))
        frequency, output, inputs, gain = noise_spectrum(folder)
        pulses, latency, expected, injected, seen = seeded_run(folder, frequency, output, dth, seed)
    except (SimulationError, WaveformError, ValueError) as error:
        print(f"tbn: {error}", file=sys.stderr)
        return 1
    print(f"chain_gain = {gain:.6g}")
    print(f"aout_noise_mvrms = {band_rms(frequency, output, frequency[0], frequency[-1]) * 1e3:.6g}")
    print(f"input_noise_uvrms = {band_rms(frequency, inputs, 70, 200) * 1e6:.6g}")
    print(f"injected_mvrms = {injected * 1e3:.6g}")
    print(f"simulated_mvrms = {seen * 1e3:.6g}")
    print(f"seed = {seed}")
    print(f"expected_false = {expected:.6g}")
    print(f"pulses = {pulses}")
    print(f"latency_ms = {latency * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
