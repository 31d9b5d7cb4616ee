"""Figures from the waveforms that a bench wrote, printed as 'name = value' lines.

    python3 -m andelo.post thd FILE --frequency 120 --start 0.35 --periods 6
    python3 -m andelo.post gain FILE --frequency 120 --start 0.35 --periods 6
    python3 -m andelo.post detect FILE --first 0.35 --period 0.25 --beats 6 --count-from 0.3
"""

import argparse
import sys

import numpy as np

from .measure import detections, fundamental, thd_percent
from .waveform import WaveformError, read_wrdata


def onsets(first, period, beats):
    return first + period * np.arange(beats)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andelo.post")
    figures = parser.add_subparsers(dest="figure", required=True)
    for name, words in (("thd", "THD of AOUT against VREF"), ("gain", "AOUT over the electrode signal at the test frequency")):
        sine = figures.add_parser(name, help=f"{words}; the file holds VREF, AOUT and the electrode signal")
        sine.add_argument("file")
        sine.add_argument("--frequency", type=float, required=True)
        sine.add_argument("--start", type=float, required=True)
        sine.add_argument("--periods", type=int, required=True)
    detect = figures.add_parser("detect", help="DET pulses and latency; the file holds DET and VDD")
    detect.add_argument("file")
    detect.add_argument("--first", type=float, required=True)
    detect.add_argument("--period", type=float, required=True)
    detect.add_argument("--beats", type=int, required=True)
    detect.add_argument("--count-from", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        if args.figure in ("thd", "gain"):
            time, (reference, output, source) = read_wrdata(args.file, 3)
            window = (args.frequency, args.start, args.periods)
            if args.figure == "thd":
                print(f"thd_pct = {thd_percent(time, output - reference, *window):.6g}")
            else:
                print(f"gain = {fundamental(time, output - reference, *window) / fundamental(time, source - reference, *window):.6g}")
        else:
            time, (det, supply) = read_wrdata(args.file, 2)
            pulses, latency = detections(time, det / supply, 0.5, onsets(args.first, args.period, args.beats),
                                         args.period, args.count_from)
            print(f"pulses = {pulses}")
            print(f"latency_ms = {latency * 1e3:.6g}")
    except (WaveformError, ValueError) as error:
        print(f"andelo.post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
