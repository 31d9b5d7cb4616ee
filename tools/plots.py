#!/usr/bin/env python3
"""The datasheet's curves (doc/*.png) from the benches' run folders under build/signoff."""

import argparse
import importlib
import re
import shlex
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from andelo.measure import rising_edges  # noqa: E402
from andelo.waveform import WaveformError, read_wrdata  # noqa: E402

CONFIG = ROOT / "signoff/andelo.toml"
LIMITS = ROOT / "signoff/andelo.limits.toml"
DETECTION_BENCHES = ("tb_hi", "tbq_hi", "tb200_hi", "tb_lo", "tbq_lo", "tb8_lo")
THD_BENCHES = ("thd_hi", "thd_lo")
RANGES = {"hi": "high range", "lo": "low range"}
COLOURS = {"hi": "tab:blue", "lo": "tab:orange"}
MARKERS = {"tt": "o", "ss_cold": "v", "ss_hot": "^", "ff_hot": "s"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(RuntimeError):
    """A curve that can't be drawn: its data or the code that makes it is missing or garbled."""


# Reading the run folders

def spice_number(text):
    """A SPICE number such as 300u, 1.2m or 8e-3."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise PlotError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameter(deck, name):
    """The value of `.param name=...` in a bench deck."""
    path = ROOT / deck
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    found = re.findall(rf"(?im)^\.param\b.*?\b{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} values of .param {name}, expected one")
    return spice_number(found[0])


def benches():
    try:
        return {bench["name"]: bench for bench in tomllib.loads(CONFIG.read_text())["bench"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{CONFIG}: {error}") from None


def corners():
    try:
        return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{LIMITS}: {error}") from None


def post_option(bench, option):
    """The value of `option` on a bench's post command in the sign-off configuration."""
    words = shlex.split(bench.get("post", ""))
    if words.count(option) != 1 or words.index(option) + 1 >= len(words):
        raise PlotError(f"bench {bench['name']}: its post command gives no single {option}")
    return float(words[words.index(option) + 1])


def run_file(runs, bench, corner, name):
    """The first `spec/BENCH/CORNER/NAME` among the run folders."""
    for run in runs:
        path = Path(run) / "spec" / bench / corner / name
        if path.is_file():
            return path
    raise PlotError(f"no {bench}/{corner}/{name} under {', '.join(str(Path(run) / 'spec') for run in runs)}")


def read_table(path, columns):
    try:
        return read_wrdata(path, columns)
    except WaveformError as error:
        raise PlotError(str(error)) from None


def read_chain(path):
    """(frequency, complex response) of a chain .ac file: frequency, real part, frequency, imaginary part."""
    frequency, (real, imaginary) = read_table(path, 2)
    if np.any(frequency <= 0):
        raise PlotError(f"{path}: frequencies must be positive")
    return frequency, real + 1j * imaginary


def read_noise(path):
    """(frequency, input-referred density) of the noise bench's noise.txt (onoise, then inoise)."""
    frequency, (_, density) = read_table(path, 2)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise PlotError(f"{path}: frequencies and densities must be positive")
    return frequency, density


def printed(path, name):
    """The last 'name = number' line of a bench's log."""
    try:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", path.read_text())
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    if not found:
        raise PlotError(f"{path}: no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise PlotError(f"{path}: {name} = {found[-1]} is not a number") from None


def detection_rate(time, logic, onsets, period):
    """Share of beats with exactly one rising edge of DET in their own window from onset."""
    if time[-1] < onsets[-1] + period * (1 - 1e-9):
        raise PlotError(f"the run ends at {time[-1]:g} s, before the last beat's window closes")
    edges = rising_edges(time, logic, 0.5)
    once = [np.sum((edges >= onset) & (edges < onset + period)) == 1 for onset in onsets]
    return float(np.mean(once))


def transistor_detection(runs, bench, corner):
    """(range, amplitude, rate) of one detection bench at one corner."""
    config = benches()[bench]
    first, period, count = (post_option(config, option) for option in ("--first", "--period", "--beats"))
    path = run_file(runs, bench, corner, "beats.txt")
    time, (det, supply) = read_table(path, 2)
    logic = np.divide(det, supply, out=np.zeros_like(det), where=supply > 0)
    rate = detection_rate(time, logic, first + period * np.arange(int(count)), period)
    range_name = "hi" if deck_parameter(config["deck"], "range_level") else "lo"
    return range_name, deck_parameter(config["deck"], "peak"), rate


# The model

def model(name):
    try:
        return importlib.import_module(f"andelo.model.{name}")
    except ModuleNotFoundError as error:
        raise PlotError(f"andelo.model.{name} can't be imported ({error}), so its curve can't be drawn") from None


def model_channels(runs, corner):
    parameters = model("parameters")
    stages = model("stages")
    path = run_file(runs, "model", corner, "model_parameters.json")
    try:
        values = parameters.load(path)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    return {range_name: stages.channel(values, range_name) for range_name in RANGES}


# The plots

def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, 2.4 + 1.6 * rows), sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def gain_phase(runs, corner, out):
    channels = model_channels(runs, corner)
    fig, (magnitude, phase) = figure(2)
    for range_name, words in RANGES.items():
        frequency, response = read_chain(run_file(runs, "model", corner, f"chain_{range_name}.txt"))
        colour = COLOURS[range_name]
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(response)), color=colour, label=f"{words}, transistors")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))), color=colour)
        modelled = np.asarray(channels[range_name].transfer(2j * np.pi * frequency), complex).reshape(-1)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(modelled)), "--", color=colour, label=f"{words}, model")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(modelled))), "--", color=colour)
    magnitude.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    save(fig, out / "gain_phase.png")


def noise(runs, out):
    fig, (axis,) = figure()
    for corner in corners():
        frequency, density = read_noise(run_file(runs, "noise", corner, "noise.txt"))
        axis.loglog(frequency, density * 1e6, label=corner)
    axis.axvspan(70, 200, color="0.9", zorder=0)
    axis.set_xlim(1, 10e3)
    axis.set_ylim(0.3, 300)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (uV/rtHz)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    save(fig, out / "noise.png")


def thd(runs, corner, out, points):
    distortion = model("distortion")
    channels = model_channels(runs, corner)
    config = benches()
    fig, (axis,) = figure()
    for bench in THD_BENCHES:
        range_name = bench.split("_")[1]
        peak = deck_parameter(config[bench]["deck"], "peak")
        value = printed(run_file(runs, bench, corner, "post.log"), "thd_pct")
        amplitudes = np.geomspace(peak / 20, peak * 2, points)
        curve = [distortion.thd(channels[range_name], amplitude) for amplitude in amplitudes]
        axis.loglog(amplitudes * 1e3, curve, color=COLOURS[range_name], label=f"{RANGES[range_name]}, model")
        axis.loglog([peak * 1e3], [value], "o", color=COLOURS[range_name], label=f"{RANGES[range_name]}, transistors")
    axis.axhline(1.0, color="0.4", linewidth=0.6)
    axis.set_xlabel("peak at the electrode (mV)")
    axis.set_ylabel("THD at AOUT (%)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    save(fig, out / "thd.png")


def detection(runs, corner, out, points, beats, seed):
    trains = model("trains")
    channels = model_channels(runs, corner)
    measured = [(name, *transistor_detection(runs, bench, name)) for bench in DETECTION_BENCHES for name in corners()]
    fig, (axis,) = figure()
    for range_name, words in RANGES.items():
        peaks = [peak for _, measured_range, peak, _ in measured if measured_range == range_name]
        amplitudes = np.geomspace(min(peaks) / 3, max(peaks) * 3, points)
        rate = trains.detection_rate(channels[range_name], amplitudes, beats, seed)
        axis.semilogx(amplitudes * 1e6, rate, color=COLOURS[range_name], label=f"{words}, model")
        for name, measured_range, peak, value in measured:
            if measured_range == range_name:
                axis.semilogx([peak * 1e6], [value], MARKERS.get(name, "x"), color=COLOURS[range_name], fillstyle="none")
    for name in corners():
        axis.plot([], [], MARKERS.get(name, "x"), color="0.3", fillstyle="none", label=f"transistors, {name}")
    axis.set_xlabel("beat peak at the electrode (uV)")
    axis.set_ylabel("beats detected once")
    axis.set_ylim(-0.05, 1.05)
    axis.legend(fontsize=7, loc="center right")
    axis.grid(True, which="both", linewidth=0.3)
    save(fig, out / "detection.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/plots.py")
    parser.add_argument("runs", nargs="*", default=[str(ROOT / "build/signoff/andelo")],
                        help="sign-off output folders, searched in order for spec/BENCH/CORNER")
    parser.add_argument("--corner", default="tt", help="the corner of the model and of the single-corner curves")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--points", type=int, default=25, help="model amplitudes per curve")
    parser.add_argument("--beats", type=int, default=1000, help="model beats per amplitude")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plots = {
        "gain_phase.png": lambda: gain_phase(args.runs, args.corner, out),
        "noise.png": lambda: noise(args.runs, out),
        "thd.png": lambda: thd(args.runs, args.corner, out, args.points),
        "detection.png": lambda: detection(args.runs, args.corner, out, args.points, args.beats, args.seed),
    }
    failed = 0
    for name, draw in plots.items():
        try:
            draw()
            print(f"plots: wrote {out / name}")
        except PlotError as error:
            failed += 1
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
    if failed:
        print(f"plots: {failed} of {len(plots)} plots not drawn", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
