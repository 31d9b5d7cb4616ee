"""Simulation time of a sign-off run, summed per bench from the ngspice logs under build/signoff.

Deck benches print ngspice's own time line (the step control include runs `rusage totalcputime`,
which this ngspice build reports as elapsed time). Command benches run ngspice through
andelo.spice.run, which adds the CPU time that the operating system gave each run.

    python3 -m andelo.cputime build/signoff
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

from .spice import CPU_LINE

ELAPSED_LINE = "Total elapsed time (seconds)"
TIME = re.compile(rf"^({re.escape(ELAPSED_LINE)}|{re.escape(CPU_LINE)}) = (.*)$", re.M)
NGSPICE = re.compile(r"^Circuit: ", re.M)


def seconds(text, where="log"):
    """(elapsed, cpu) seconds that one ngspice log reports, or None where it has no time line."""
    found = TIME.findall(text)
    if not found:
        return None
    totals = {ELAPSED_LINE: 0.0, CPU_LINE: 0.0}
    for label, value in found:
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{where}: the time line '{label} = {value}' is not a number") from None
        if not number >= 0:
            raise ValueError(f"{where}: the time line '{label} = {value}' is not a time")
        totals[label] += number
    return totals[ELAPSED_LINE], totals[CPU_LINE]


def bench_of(path, root):
    """The bench a log belongs to, as CONFIGURATION/BENCH, with the fault's name for a fault's rerun."""
    parts = Path(path).relative_to(root).parts
    if "spec" not in parts[1:-2]:
        return None
    index = parts.index("spec")
    name = f"{parts[0]}/{parts[index + 1]}"
    if "faults" in parts[:index]:
        name += f" under fault {parts[parts.index('faults') + 1]}"
    return name


def summary(root):
    """{bench: [elapsed s, cpu s, ngspice logs, logs without a time line]} over every log under root."""
    root = Path(root)
    if not root.is_dir():
        raise ValueError(f"{root}: no such folder; no sign-off run has written it")
    table = defaultdict(lambda: [0.0, 0.0, 0, 0])
    for path in sorted(root.rglob("*.log")):
        bench = bench_of(path, root)
        text = path.read_text(errors="replace")
        if bench is None or not NGSPICE.search(text):
            continue
        row = table[bench]
        row[2] += 1
        times = seconds(text, path)
        if times is None:
            row[3] += 1
        else:
            row[0] += times[0]
            row[1] += times[1]
    if not table:
        raise ValueError(f"{root}: holds no ngspice log of a bench")
    return dict(table)


def report(table):
    """The table as printed lines, the costliest bench first, with the sums."""
    lines = [f"{'bench':<36} {'runs':>5} {'elapsed s':>10} {'CPU s':>10}  logs without a time line"]
    for bench, (elapsed, cpu, logs, missing) in sorted(table.items(), key=lambda item: -(item[1][0] + item[1][1])):
        lines.append(f"{bench:<36} {logs:>5} {elapsed:>10.1f} {cpu:>10.1f}  {missing or ''}")
    elapsed = sum(row[0] for row in table.values())
    cpu = sum(row[1] for row in table.values())
    missing = sum(row[3] for row in table.values())
    lines.append(f"{'all benches':<36} {sum(row[2] for row in table.values()):>5} {elapsed:>10.1f} {cpu:>10.1f}  {missing or ''}")
    lines.append(f"Bench time from the logs: {(elapsed + cpu) / 60:.1f} core-minutes"
                 + (f", without {missing} logs that have no time line" if missing else ""))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m andelo.cputime build/signoff", file=sys.stderr)
        return 2
    try:
        table = summary(argv[0])
    except (ValueError, OSError) as error:
        print(f"andelo.cputime: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(table)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
