"""python -m andelo.model: detection rate and dynamic range of the channel model over long beat trains."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from . import trains

ROOT = Path(__file__).resolve().parents[2]
RANGES = {"hi": "high range (200 V/V)", "lo": "low range (50 V/V)"}
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([mu]?)V?")
CORNER = re.compile(r"[A-Za-z0-9_]+")
PROGRESS_BEATS = 1000


def amplitude(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not an amplitude (examples: 300u, 1.2m, 0.0003)")
    value = float(match.group(1)) * SUFFIXES[match.group(2)]
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r}: the amplitude must be positive")
    return value


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def count(text):
    value = whole(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r}: give at least one beat")
    return value


def seed(text):
    value = whole(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text!r}: the seed must not be negative")
    return value


def corner(text):
    if not CORNER.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a corner name")
    return text


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m andelo.model", description="Detection rate and dynamic range of the channel model over long beat trains.")
    parser.add_argument("--range", dest="range_name", required=True, choices=sorted(RANGES), help="RANGE pin setting")
    parser.add_argument("--amp", type=amplitude, required=True, help="beat peak at the electrode (300u, 1.2m)")
    parser.add_argument("--beats", type=count, required=True, help="beats per amplitude")
    parser.add_argument("--corner", type=corner, default="tt", help="corner whose parameters are read (default tt)")
    parser.add_argument("--parameters", type=Path, help="parameter file (default build/model/CORNER.json)")
    parser.add_argument("--fresh", action="store_true", help="run the model bench at the corner first")
    parser.add_argument("--seed", type=seed, default=1, help="noise seed (default 1)")
    options = parser.parse_args(argv)
    if options.fresh and options.parameters:
        parser.error("--fresh writes build/model/CORNER.json, so it cannot be used with --parameters")
    return options


def fresh(corner_name):
    command = ["signoff", "sim", "signoff/andelo.toml", "model", "--corner", corner_name, "-j", "1",
               "--out", f"build/signoff/model_{corner_name}"]
    print("running " + " ".join(command), file=sys.stderr)
    try:
        result = subprocess.run(command, cwd=ROOT)
    except OSError as error:
        raise RuntimeError(f"cannot run signoff: {error}") from None
    if result.returncode != 0:
        raise RuntimeError(f"the model bench failed at {corner_name} (exit {result.returncode})")


def build_channel(path, range_name):
    from .parameters import load
    from .stages import channel

    parameters = load(path)
    return parameters, channel(parameters, range_name)


def progress_line(text):
    end = "\r" if sys.stderr.isatty() else "\n"
    print(f"model: {text}".ljust(72), end=end, file=sys.stderr, flush=True)


def main(argv=None):
    options = arguments(argv)
    path = options.parameters or ROOT / "build" / "model" / f"{options.corner}.json"
    try:
        if options.fresh:
            fresh(options.corner)
        if not path.is_file():
            raise RuntimeError(f"no parameter file {path}: run the model bench at {options.corner} "
                               "(python -m andelo.model ... --fresh) or name a file with --parameters")
        parameters, channel = build_channel(path, options.range_name)
    except (RuntimeError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    progress = progress_line if options.beats >= PROGRESS_BEATS else None
    try:
        amplitudes, rates, low, high = trains.sweep(channel, options.beats, options.seed, progress, extra=[options.amp])
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if progress and sys.stderr.isatty():
        print(file=sys.stderr)

    named = parameters.get("corner", "not named in the file")
    print(f"Andelo channel model, {RANGES[options.range_name]}")
    print(f"parameters: {path} (corner {named})")
    print(f"seed {options.seed}, {options.beats} beats an amplitude")
    print("Figures from the behavioural model, not from transistors.")
    print()
    print(f"{'amplitude':>12}  {'detected once':>13}")
    for value, rate in zip(amplitudes, rates):
        mark = "  (--amp)" if value == options.amp else ""
        print(f"{trains.volts(value):>12}  {rate:>13.4f}{mark}")
    print()
    if math.isnan(low):
        print(f"dynamic range: no amplitude up to {trains.volts(trains.LARGEST[options.range_name])} "
              f"is detected exactly once in {trains.FLOOR:.0%} of beats")
    else:
        print(f"dynamic range ({trains.FLOOR:.0%} of beats detected exactly once): "
              f"{trains.volts(low)} to {trains.volts(high)}, {20 * math.log10(high / low):.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
