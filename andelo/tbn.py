"""tbn: the main function with noise, at one corner.

A .noise run gives the noise density at AOUT from every device of the channel, front end and
amplifier alike, at an operating point found from a settled power-up transient. Devices are silent in a transient, so a seeded Gaussian noise of that density is
added in series with the threshold: the comparator sees AOUT - VTH, so this is the same as noise
on AOUT. The train is six 300 uV beats then six 75 uV beats, high range; pulses are counted from
300 ms, and the latency is the worst over the full beats.
"""

import sys
from pathlib import Path

import numpy as np

from . import beats
from .measure import band_rms, detections, gaussian_noise
from .spice import LINEAR, BENCHES, SimulationError, corner_deck, run, settled_nodesets, setting
from .waveform import WaveformError, read_wrdata

FULL, QUARTER, COUNT = 300e-6, 75e-6, 6
RATE = 4e3
SEED = 20261222


def noise_spectrum(folder):
    run("tbn_noise", corner_deck(f"""* tbn: noise density at AOUT, high range
.param range_level=1
.include {BENCHES / 'threshold.spice'}
Vsig ESIG VREF dc 0 ac 1
{settled_nodesets(folder, 1)}
{LINEAR}
.control
op
noise v(aout,vref) Vsig dec 20 0.1 20k
setplot noise1
wrdata aout_noise.txt onoise_spectrum inoise_spectrum
.endc"""), folder)
    frequency, (output, inputs) = read_wrdata(Path(folder) / "aout_noise.txt", 2)
    return frequency, output, inputs


def main():
    folder = Path(setting("DIR"))
    try:
        frequency, output, inputs = noise_spectrum(folder)
        output_rms = band_rms(frequency, output, frequency[0], frequency[-1])
        input_rms = band_rms(frequency, inputs, 70, 200)
        stop = beats.FIRST + beats.PERIOD * 2 * COUNT
        samples = int(stop * RATE) + 1
        noise = gaussian_noise(frequency, output, RATE, samples, SEED)
        train = beats.pwl(beats.pwl_points([FULL] * COUNT + [QUARTER] * COUNT))
        injected = beats.pwl(list(zip(np.arange(samples) / RATE, noise)))
        run("tbn_tran", corner_deck(f"""* tbn: beats with noise at the threshold, high range
.param range_level=1
Vsig ESIG VREF {train}
Vth VTH THN {{dth}}
Vnoise THN MID {injected}
.control
save v(det) v(vdd)
tran 50u {stop} 0 0.5m uic
wrdata tbn.txt v(det) v(vdd)
.endc"""), folder)
        time, (det, supply) = read_wrdata(folder / "tbn.txt", 2)
    except (SimulationError, WaveformError, ValueError) as error:
        print(f"tbn: {error}", file=sys.stderr)
        return 1
    pulses, latency = detections(time, det / supply, 0.5, beats.onsets(COUNT), beats.PERIOD, 0.3)
    print(f"aout_noise_mvrms = {output_rms * 1e3:.6g}")
    print(f"injected_mvrms = {np.std(noise) * 1e3:.6g}")
    print(f"input_noise_uvrms = {input_rms * 1e6:.6g}")
    print(f"pulses = {pulses}")
    print(f"latency_ms = {latency * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
