#!/usr/bin/env python3
"""Time of one beat train through the channel model: 5000 beats at one amplitude by default."""

import argparse
import os
import sys
import time
from pathlib import Path

# one core, as the budget is stated for one
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from andelo.model import __main__ as command  # noqa: E402
from andelo.model import trains  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the model's beat train at one amplitude.")
    parser.add_argument("--range", dest="range_name", default="hi", choices=sorted(command.RANGES))
    parser.add_argument("--amp", type=command.amplitude, default=300e-6)
    parser.add_argument("--beats", type=command.count, default=5000)
    parser.add_argument("--corner", type=command.corner, default="tt")
    parser.add_argument("--parameters", type=Path)
    parser.add_argument("--seed", type=command.seed, default=1)
    options = parser.parse_args(argv)
    path = options.parameters or command.ROOT / "build" / "model" / f"{options.corner}.json"
    try:
        if not path.is_file():
            raise FileNotFoundError(f"no parameter file {path}")
        _, channel = command.build_channel(path, options.range_name)
    except (OSError, ValueError) as error:
        print(f"bench_model: {error}", file=sys.stderr)
        return 1

    wall, cpu = time.perf_counter(), time.process_time()
    rate = trains.detection_rate(channel, [options.amp], options.beats, options.seed)[0]
    wall, cpu = time.perf_counter() - wall, time.process_time() - cpu
    print(f"{options.beats} beats of {trains.volts(options.amp)}, {options.range_name} range, {path.name}, "
          f"seed {options.seed}: detected once {rate:.4f}")
    print(f"wall {wall:.2f} s, cpu {cpu:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
