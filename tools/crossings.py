#!/usr/bin/env python3
"""Block benches at the corner crossings that the locked corners leave out."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODELS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models")

# bench parameters the header sets; a deck's own values for them are dropped
CORNER_PARAMS = ("vdd", "ibias", "dth", "rsrc")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^}]*\}|\S+)")


@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str
    passives: str
    vdd: float
    temp: float

    @property
    def ibias(self):
        # PTAT: 20 nA at 300.15 K
        return 20e-9 * (self.temp + 273.15) / 300.15

    def header(self):
        process = self.mos[-2:]
        lines = [
            f"* crossing {self.name}: {self.mos}, res_{self.passives}, cap_{self.passives}, {self.vdd} V, {self.temp:g} C",
            f".lib {MODELS}/cornerMOSlv.lib {self.mos}",
            f".lib {MODELS}/cornerMOShv.lib {self.mos}",
            f".lib {MODELS}/cornerRES.lib res_{self.passives}",
            f".lib {MODELS}/cornerCAP.lib cap_{self.passives}",
            f".lib {MODELS}/cornerHBT.lib hbt_{self.passives}",
            f".lib {MODELS}/cornerDIO.lib dio_{process}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd}",
            f".param ibias={self.ibias:.4e}",
            ".param dth=0.014",
            ".param rsrc=20e3",
        ]
        return "\n".join(lines) + "\n"


# The first three keep the locked pairing of passives with transistors (wcs with ss, bcs with ff);
# the last two turn the passives against the transistors.
CROSSINGS = [
    Crossing("ss_cold_3v3", "mos_ss", "wcs", 3.3, 0),
    Crossing("ff_hot_2v7", "mos_ff", "bcs", 2.7, 70),
    Crossing("ff_cold_3v3", "mos_ff", "bcs", 3.3, 0),
    Crossing("ss_cold_bcs", "mos_ss", "bcs", 2.7, 0),
    Crossing("ff_hot_wcs", "mos_ff", "wcs", 3.3, 70),
]

# block, deck, figures that must be printed, limits (min, max) where the specification or the plan has one
BLOCKS = {
    "bias": ("bias.sp", ("ratio_error_pct", "tree_na"), {"ratio_error_pct": (None, 5.0), "tree_na": (None, 60.0)}),
    "cmp": ("cmp.sp", ("trip_mv", "hysteresis_mv", "dyn_error_mv"), {"hysteresis_mv": (5.0, 9.0), "dyn_error_mv": (None, 1.5)}),
    "gain_in": ("gain_in.sp", ("gain", "vn_uvrms"), {}),
    "bpf": ("bpf.sp", ("f_lo_hz", "f_hi_hz"), {"f_lo_hz": (55.0, 85.0), "f_hi_hz": (165.0, 245.0)}),
    "unit": ("unit.sp", ("narrow_sym_gm0", "wide_sym_gm0", "narrow_idd", "wide_idd"), {}),
    "amp": ("amp.sp", ("gain_hi", "gain_lo", "thd_hi_pct", "thd_lo_pct", "offset_hi_mv", "offset_lo_mv", "shift_hi_mv",
                       "shift_lo_mv", "settle_hi_ms", "settle_lo_ms"),
            {"shift_hi_mv": (-5.0, 5.0), "shift_lo_mv": (-5.0, 5.0)}),
}


def deck_body(text, deck_dir):
    """The deck without its title, model libraries and corner parameters, includes made absolute."""
    out = []
    for line in text.splitlines()[1:]:
        word = line.split(None, 1)[0].lower() if line.strip() else ""
        if word == ".lib":
            continue
        if word == ".param":
            kept = [f"{name}={value}" for name, value in ASSIGNMENT.findall(line) if name.lower() not in CORNER_PARAMS]
            if kept:
                out.append(".param " + " ".join(kept))
            continue
        if word == ".include":
            path = line.split(None, 1)[1].strip().strip("'\"")
            if not os.path.isabs(path):
                path = str((deck_dir / path).resolve())
            out.append(f".include {path}")
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def parse_figures(log):
    """Every 'name = number' line of an ngspice log; a later value replaces an earlier one."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_problem(log, returncode, figures, expected):
    """Why a run gives no figures to trust, or None."""
    if returncode != 0:
        return f"ngspice exit {returncode}"
    stop = re.search(r"[Tt]imestep too small.*?time\s*=\s*([-+.\deE]+)", log)
    if stop:
        return f"stops at {float(stop.group(1)):.4g} s"
    if re.search(r"timestep too small|no convergence|doAnalyses: iteration limit", log, re.IGNORECASE):
        return "stops"
    missing = [name for name in expected if name not in figures]
    if missing:
        return "no figure: " + ", ".join(missing)
    return None


def judge(value, limit):
    low, high = limit
    if value != value:
        raise ValueError("figure is not a number")
    return (low is None or value >= low) and (high is None or value <= high)


def run_one(block, crossing, out_dir, simulate):
    deck, expected, _ = BLOCKS[block]
    folder = out_dir / block / crossing.name
    log_path = folder / "run.log"
    if simulate:
        folder.mkdir(parents=True, exist_ok=True)
        text = (BENCHES / deck).read_text()
        (folder / "run.sp").write_text(crossing.header() + deck_body(text, BENCHES))
        env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"))
        with open(log_path, "w") as log_file:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log_file, stderr=subprocess.STDOUT)
        (folder / "exit").write_text(f"{result.returncode}\n")
    if not log_path.exists():
        return block, crossing.name, {}, "not run"
    if not (folder / "exit").exists():
        return block, crossing.name, parse_figures(log_path.read_text(errors="replace")), "unfinished"
    log = log_path.read_text(errors="replace")
    figures = parse_figures(log)
    problem = run_problem(log, int((folder / "exit").read_text()), figures, expected)
    return block, crossing.name, figures, problem


def format_value(value):
    return f"{value:.4g}"


def limit_text(low, high):
    if low is None:
        return f"at most {format_value(high)}"
    if high is None:
        return f"at least {format_value(low)}"
    return f"{format_value(low)} to {format_value(high)}"


def table(results, crossings):
    names = [c.name for c in crossings]
    lines = ["| block | figure | " + " | ".join(names) + " | limit | within |",
             "|---|---|" + "---|" * len(names) + "---|---|"]
    failed = False
    for block in BLOCKS:
        runs = {name: results[(block, name)] for name in names if (block, name) in results}
        if not runs:
            continue
        status = [runs[n][1] or "ok" for n in names]
        lines.append(f"| {block} | run | " + " | ".join(status) + " | | |")
        failed |= any(runs[n][1] for n in names)
        _, expected, limits = BLOCKS[block]
        figure_names = list(expected)
        for n in names:
            figure_names += [f for f in runs[n][0] if f not in figure_names]
        for figure in figure_names:
            cells, misses = [], []
            for n in names:
                figures, problem = runs[n]
                if figure not in figures:
                    cells.append("-")
                    continue
                value = figures[figure]
                # A figure of a run that stopped is shown in parentheses and never counts as met.
                if problem:
                    cells.append(f"({format_value(value)})")
                    if figure in limits:
                        misses.append(n)
                    continue
                cells.append(format_value(value))
                if figure in limits and not judge(value, limits[figure]):
                    misses.append(n)
            if figure in limits:
                low, high = limits[figure]
                limit = limit_text(low, high)
                within = "no: " + ", ".join(misses) if misses else "yes"
                failed |= bool(misses)
            else:
                limit, within = "", ""
            lines.append(f"| {block} | {figure} | " + " | ".join(cells) + f" | {limit} | {within} |")
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--block", action="append", choices=list(BLOCKS), help="default: every block")
    parser.add_argument("--crossing", action="append", choices=[c.name for c in CROSSINGS], help="default: every crossing")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--collect", action="store_true", help="table from the logs already in --out, simulating nothing")
    args = parser.parse_args(argv)

    blocks = args.block or list(BLOCKS)
    crossings = [c for c in CROSSINGS if not args.crossing or c.name in args.crossing]
    out_dir = Path(args.out)
    jobs = [(b, c) for b in blocks for c in crossings]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: run_one(job[0], job[1], out_dir, not args.collect), jobs))
    results = {(block, name): (figures, problem) for block, name, figures, problem in done}

    text, failed = table(results, crossings)
    text += "\n\nEvery figure is schematic, the filter core included (its extracted netlist is not used here).\n"
    print(text, end="")
    (out_dir).mkdir(parents=True, exist_ok=True)
    (out_dir / "table.md").write_text(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
