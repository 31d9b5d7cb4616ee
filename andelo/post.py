"""Figures from the waveforms that a bench wrote, printed as 'name = value' lines.

    python3 -m andelo.post thd FILE --frequency 120 --start 0.55 --periods 6 --rest 0.2 0.25
    python3 -m andelo.post gain FILE --frequency 120 --start 0.55 --periods 6 --rest 0.2 0.25
    python3 -m andelo.post detect FILE --first 0.35 --period 0.25 --beats 6 --count-from 0.3
    python3 -m andelo.post startup HIGH_FILE LOW_FILE --band 2e-3 --quiet 0.05 --probe 1e-3 --after 0.01
"""

import argparse
import sys

import numpy as np

from .measure import detections, fundamental, rising_edges, settling, thd_percent
from .waveform import WaveformError, read_wrdata


def onsets(first, period, beats):
    return first + period * np.arange(beats)


def window_mean(time, value, start, stop):
    """Mean of `value` from `start` to `stop`, on a uniform grid (the simulator's steps are not)."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.linspace(start, stop, 4096, endpoint=False)
    return float(np.mean(np.interp(grid, time, value)))


def early_edges(time, logic, before):
    """(rising edges of DET before `before`, time of its last edge either way before then, 0 if none).

    DET switches in the power-up; an edge later than that and before the count starts means that
    AOUT crossed VTH while the channel settled.
    """
    rises = rising_edges(time, logic, 0.5)
    falls = rising_edges(time, 1 - logic, 0.5)
    edges = np.concatenate([rises, falls])
    edges = edges[edges < before]
    return int(np.sum(rises < before)), float(edges.max()) if edges.size else 0.0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andelo.post")
    figures = parser.add_subparsers(dest="figure", required=True)
    for name, words in (("thd", "THD of AOUT against VREF"), ("gain", "AOUT over the electrode signal at the test frequency")):
        sine = figures.add_parser(name, help=f"{words}; the file holds VREF, AOUT and the electrode signal")
        sine.add_argument("file")
        sine.add_argument("--frequency", type=float, required=True)
        sine.add_argument("--start", type=float, required=True)
        sine.add_argument("--periods", type=int, required=True)
        sine.add_argument("--rest", type=float, nargs=2, metavar=("START", "STOP"), required=True,
                          help="quiet span before the sine, for AOUT's rest")
    detect = figures.add_parser("detect", help="DET pulses and latency; the file holds DET and VDD")
    detect.add_argument("file")
    detect.add_argument("--first", type=float, required=True)
    detect.add_argument("--period", type=float, required=True)
    detect.add_argument("--beats", type=int, required=True)
    detect.add_argument("--count-from", type=float, required=True)
    startup = figures.add_parser("startup", help="AOUT settling in each range; each file holds AOUT, VREF, SA and SB")
    startup.add_argument("high")
    startup.add_argument("low")
    startup.add_argument("--band", type=float, required=True)
    startup.add_argument("--quiet", type=float, required=True)
    startup.add_argument("--probe", type=float, required=True)
    startup.add_argument("--after", type=float, required=True, help="AOUT's largest excursion above VREF from this time on")
    args = parser.parse_args(argv)
    try:
        if args.figure in ("thd", "gain"):
            time, (reference, output, source) = read_wrdata(args.file, 3)
            window = (args.frequency, args.start, args.periods)
            if args.figure == "thd":
                print(f"thd_pct = {thd_percent(time, output - reference, *window):.6g}")
            else:
                print(f"gain = {fundamental(time, output - reference, *window) / fundamental(time, source - reference, *window):.6g}")
            rest = window_mean(time, output - reference, *args.rest)
            mean = window_mean(time, output - reference, args.start, args.start + args.periods / args.frequency)
            print(f"aout_rest_mv = {rest * 1e3:.6g}")
            print(f"aout_mean_mv = {mean * 1e3:.6g}")
            print(f"aout_shift_mv = {(mean - rest) * 1e3:.6g}")
        elif args.figure == "startup":
            worst, highest = 0.0, -np.inf
            for name, path in (("hi", args.high), ("lo", args.low)):
                time, (output, reference, servo_a, servo_b) = read_wrdata(path, 4)
                settle, _ = settling(time, output - reference, args.band, args.quiet)
                worst = max(worst, settle)
                if not time[0] <= args.probe <= time[-1]:
                    raise ValueError(f"{path}: the run does not reach {args.probe:g} s")
                for node, value in (("sa", servo_a), ("sb", servo_b), ("aout", output)):
                    print(f"{node}_{name}_mv = {np.interp(args.probe, time, value - reference) * 1e3:.6g}")
                late = time >= args.after
                if late.sum() < 2:
                    raise ValueError(f"{path}: the run does not reach past {args.after:g} s")
                peak = max(np.max((output - reference)[late]), np.interp(args.after, time, output - reference))
                highest = max(highest, peak)
                print(f"settle_{name}_ms = {settle * 1e3:.6g}")
                print(f"aout_peak_{name}_mv = {peak * 1e3:.6g}")
            print(f"settle_ms = {worst * 1e3:.6g}")
            print(f"aout_peak_mv = {highest * 1e3:.6g}")
        else:
            time, (det, supply) = read_wrdata(args.file, 2)
            pulses, latency = detections(time, det / supply, 0.5, onsets(args.first, args.period, args.beats),
                                         args.period, args.count_from)
            print(f"pulses = {pulses}")
            print(f"latency_ms = {latency * 1e3:.6g}")
            early, last = early_edges(time, det / supply, args.count_from)
            print(f"early_edges = {early}")
            print(f"last_early_edge_ms = {last * 1e3:.6g}")
    except (WaveformError, ValueError) as error:
        print(f"andelo.post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
