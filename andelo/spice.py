"""Running ngspice decks for the command benches, inside the sign-off tool's run folder."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import steps

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|Unable to open|no such command", re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or did not print what the bench needs."""


class StateError(SimulationError):
    """The simulated circuit is not in the channel's working state, so its figures are not the channel's."""


GAIN_HIGH_RANGE = (100.0, 400.0)


def check_chain_gain(gain, log=""):
    """Refuse an operating point whose 120 Hz chain gain (high range, V/V) is not the channel's.

    A failed operating point falls back to a transient one, which can leave the linear chain in
    a dead state that still gives figures.
    """
    low, high = GAIN_HIGH_RANGE
    if not low <= gain <= high:
        fallback = " after ngspice fell back to a transient operating point" if "Transient op" in log else ""
        raise StateError(f"the chain gain at 120 Hz is {gain:.4g} V/V{fallback}, outside {low:g} to {high:g} V/V "
                         "in the high range: the operating point is not the channel's, so no figure is printed")
    return gain


def setting(name):
    """A value the sign-off tool passes to a command bench (SIGNOFF_DIR, SIGNOFF_HEADER, ...)."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SimulationError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


CELLS = ROOT / "cells"
CHAIN = [BENCHES / "channel.spice"]
CHAIN_UNSHUNTED = [CELLS / "units.spice", CELLS / "andelo.spice", BENCHES / "fixture.spice"]
"""The channel and its fixture without the chain transients' simulator options. Their 20 fF from
every node to ground is there for the transients' sake; ngspice keeps the first cshunt option it
reads, so a small-signal deck that must not carry it leaves channel.spice out."""


def corner_deck(body, cells=(), chain=CHAIN):
    """A deck on the channel's netlist at the sign-off tool's corner and sample.

    `cells` are files read ahead of the channel's netlist: ngspice keeps the first definition of a
    subcircuit, so a block defined there replaces the channel's own.
    """
    return "\n".join([
        f"* {body.splitlines()[0].lstrip('* ')}",
        f".include {setting('HEADER')}",
        f".include {setting('NETLIST')}",
        *(f".include {cell}" for cell in [*cells, *chain]),
        body,
        ".end",
    ]) + "\n"


SETTLE_STEPS = (0.5e-3, 0.4e-3)
"""Largest steps of the power-up run, the second for a retry: where it stalls depends on the path."""

SETTLE_RAMP = 5e-3
"""Supply ramp of the power-up run, in place of the fixture's 100 us, with IBIAS drawn once the supply is up.

The run only has to end near the quiet state. With the fixture's ramp it spends more than half its
CPU in the first 6 ms, and mismatch sample 1 stalled there at 2.6 ms; with 5 ms it takes 14% less CPU
at tt, sample 1 gets through, and the state at 0.4 s is the same within 0.01 mV at AOUT."""


# Step windows of the 5 ms ramp power-ups: DET switches while the supply ramps and AOUT swings,
# and the bias tree turns on once IBIAS is drawn at the end of the ramp.
SETTLE_POWER_UP = (0.0, SETTLE_RAMP + 10e-3)
SETTLE_TURN_ON = (SETTLE_RAMP, SETTLE_RAMP + 1e-3)

SETTLE_OPTIONS = ".options method=trap reltol=1e-4 cshunt=2e-13 chgtol=1e-16"
"""The power-up run only seeds Newton, so it stays the run whose end states converged at every
corner in the sign-off runs: 0.2 pF from every node, with corners through the ramp and bias turn-on. From the end state of a
power-up at the chain transients' 20 fF, Newton's first iteration went to NaN at ss_cold (noise);
with 0.2 pF and corners through the power-up, the operating point of tbn's .noise deck was not
found at tt. Where this run stalls, settled_nodesets retries it with another largest step."""


def node_voltages(path, keyword=".ic"):
    """The node voltages that wrnodev wrote to `path`, as `keyword` lines (.ic or .nodeset).

    The step-control source's bench node is left out: it is no node of the channel.
    """
    lines = Path(path).read_text().splitlines()
    return [keyword + line[3:] for line in lines if line.startswith(".ic ") and "v(steps)" not in line]


def settle_ramp(range_level, ramp=SETTLE_RAMP):
    """alter lines that ramp the supply, reference and RANGE over `ramp`, then draw IBIAS."""
    vdd, ibias = float(setting("VDD")), float(setting("IBIAS"))
    ramps = [f"alter @{source}[pwl] = [ 0 0 {ramp:g} {value:.9g} ]" for source, value in
             (("vdd", vdd), ("vmid", vdd / 2), ("vrange", range_level * vdd))]
    return "\n".join([*ramps, f"alter @ibias[pwl] = [ 0 0 {ramp:g} 0 {ramp + 0.1e-3:g} {ibias:.9g} ]"])


def settled_nodesets(folder, range_level, settle=0.4):
    """Node voltages of the channel after a power-up transient, as .nodeset lines for an operating point.

    ngspice finds no operating point of the whole channel from scratch (its servo integrators run on
    pA), but it does from the settled state of a power-up transient. Only the operating point that
    follows gives figures, so a power-up that stalls is run once more with another largest step.
    """
    folder = Path(folder)
    for attempt, step in enumerate(SETTLE_STEPS):
        try:
            # a retry keeps its own log, so that the CPU of both runs is counted
            run("settle" if attempt == 0 else f"settle_retry{attempt}", corner_deck(f"""* power-up to the quiet state
.param range_level={range_level}

* The parked threshold keeps DET low once AOUT has come near VREF, since the comparator's
* edges can stall the power-up. VTH on VDD is no use: it leaves DET latched either way.
.include {BENCHES / 'threshold_parked.spice'}
Vsig ESIG VREF 0

* step control through the supply ramp, the bias turn-on and the swing after it: at ff_hot the
* run stalled 4 ms after IBIAS came on (9.0 ms) with either largest step and no corners
{steps.source(steps.power_up_times(SETTLE_POWER_UP, SETTLE_TURN_ON))}
{SETTLE_OPTIONS}
.control
{settle_ramp(range_level)}
save v(aout)
tran 50u {settle} 0 {step:g} uic
wrnodev settled.txt
.endc""", chain=CHAIN_UNSHUNTED), folder)
            break
        except SimulationError as error:
            if attempt + 1 == len(SETTLE_STEPS):
                raise
            print(f"power-up stalled, run again with a largest step of {SETTLE_STEPS[attempt + 1]:g} s: {error}",
                  file=sys.stderr)
    sets = node_voltages(folder / "settled.txt", ".nodeset")
    if len(sets) < 10:
        raise SimulationError(f"the power-up transient left {len(sets)} node voltages in settled.txt")
    return "\n".join(sets)


LINEAR = ".options rshunt=1e14 gshunt=1e-14 itl1=1000 pivrel=1e-2"
"""For the operating point from nodesets: 10 fS from every node to ground holds the inner nodes of
switched-off units, and the first Newton iterations may take long steps.

At ff_hot Newton does not converge from the settled nodesets, and gmin stepping reaches the
default gmin and then fails on its last step, which takes the diagonal conductance from 1 pS to
none. gshunt leaves 10 fS there instead, so the stepping can finish. More would not do: 1 pS a node
saturates servo B, whose nodes run on about 20 pA. The pivot threshold is that of SMALL_SIGNAL below."""


SMALL_SIGNAL = ".options rshunt=1e14 gshunt=1e-14 itl1=1000 srcsteps=0 pivrel=1e-2"
"""Options of the .ac, .noise and loop-gain decks, which run on CHAIN_UNSHUNTED: LINEAR without
source stepping, at the default reltol of 1e-3, with a pivot at least 1% of its column's largest entry.

With the chain transients' 0.2 pF node shunts in the deck, Newton does not converge from the
settled nodesets at ss_cold, and ngspice falls back to a transient operating point in a dead state
(chain gain 32 V/V); the same deck without them converges directly. Source stepping never found an
operating point that Newton and gmin stepping had missed, and a failed one costs minutes.

The matrix spans 10 fS (the node shunts) to mS, and with Sparse's default relative pivot threshold
of 1e-3 Newton found no operating point at ff_hot in the high range, even at reltol 1e-3, from the
settled nodesets or from a state held for 100 s more. From the held state it cycled on the filter's
LP node, about 7 mV from one iteration to the next. Whether it converged changed with tiny changes
of the start or of the netlist (without servo B's leakage balance XSBX it did), which points at the
LU's accuracy, and with pivrel=1e-2 Newton converges in 24 iterations from the settled nodesets.

The chain's reltol of 1e-4 is out of reach at the hot corners: from one iteration to the next,
servo B's mirror diode node SBD (0.104 V on about 20 pA) still moves 17 uV at ff_hot in the high
range, against a tolerance of 11 uV, and LP moves 1.35 mV at ss_hot in the low range, against
0.14 mV. With 1e-3 both converge in 24 to 27 iterations. The tolerance only ends the iterations:
the analyses are linear, and the state is checked against the channel's (chain gain, AOUT rest)
before any figure is printed. KLU would also do, but it breaks .noise."""


def steady_sources(range_level):
    """alter lines that hold the fixture's supply, reference, bias and RANGE at their final values.

    The fixture ramps them up from 0 V at the start of a transient. A transient that starts from
    a settled operating point needs them steady, or its own operating point is taken at 0 V.
    """
    vdd, ibias = float(setting("VDD")), float(setting("IBIAS"))
    return "\n".join(f"alter @{source}[pwl] = [ 0 {value:.9g} 10 {value:.9g} ]" for source, value in
                     (("vdd", vdd), ("vmid", vdd / 2), ("ibias", ibias), ("vrange", range_level * vdd)))


CPU_LINE = "ngspice CPU time (seconds)"
"""The line that run() adds to each log, read back by andelo.cputime."""


def run(name, deck, folder):
    """Run a deck in `folder`; return the log's text. Raise on any ngspice error or exit code."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    log = done.stdout + done.stderr + f"\n{CPU_LINE} = {cpu:.3f}\n"
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        line = next((line for line in log.splitlines() if FAILED.search(line)), f"exit code {done.returncode}")
        raise SimulationError(f"{name}: ngspice failed: {line.strip()}; see {folder / (name + '.log')}")
    return log


def printed(log, name):
    """The last value that the deck printed as 'name = number'. Raise if there is none."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise SimulationError(f"the deck printed no value for {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]} is not a number") from None
