"""stab: phase margin of each feedback loop of the channel, by Middlebrook's voltage injection.

Each loop is broken at a gate (a load unit's INN, an injection unit's INP) by a source in series,
in a copy of the block's netlist written to the run folder and read ahead of the channel's own,
so that its definition is the one the channel uses. The gate side is driven from the other side
through the source, so the loop keeps its DC state, and the loop gain is -v(node) / v(gate side).
Gate impedance is far above the node's at every crossover here, which is what the single
injection needs.

The whole channel is simulated, without the chain transients' node shunts. Its operating point
comes from the settled nodesets of one power-up run per range, as in the noise bench, since the
servos run on pA and Newton finds no operating point from scratch.
"""

import sys
from pathlib import Path

import numpy as np

from .mc import power_up
from .spice import (BENCHES, CELLS, CHAIN_UNSHUNTED, SMALL_SIGNAL, SimulationError, StateError, corner_deck, printed, run,
                    node_voltages, setting)
from .waveform import WaveformError, read_wrdata

# loop name: (cell file, instances broken, pin position, node broken, the node seen from the deck, the block)
LOOPS = {
    "stage_a": ("amp.spice", ["XAL1", "XAL2", "XAL3", "XAL4"], 2, "OA", "xdut.xamp.oa", "xdut.xamp"),
    "stage_b": ("amp.spice", ["XBL"], 2, "AOUT", "aout", "xdut.xamp"),
    "servo_a": ("amp.spice", ["XAI"], 1, "SA", "xdut.xamp.sa", "xdut.xamp"),
    "servo_b": ("amp.spice", ["XBI"], 1, "SB", "xdut.xamp.sb", "xdut.xamp"),
    "gain_in": ("gain_in.spice", ["XL"], 2, "OUT", "xdut.gout", "xdut.xgain"),
}
RANGES = {"hi": 1, "lo": 0}

# AOUT rests within a few mV of VREF in the channel's state; a fallback to a transient operating
# point leaves it hundreds of mV away.
REST_LIMIT = 0.05

# The servos rest when AOUT moves less than REST_DRIFT over the last REST_SPAN of the power-up.
SETTLE = 0.6
REST_SPAN = 0.05
REST_DRIFT = 0.5e-3


def broken(netlist, instances, pin, node):
    """`netlist` with `pin` of each of `instances` moved from `node` to node_LOOP, and the source.

    The source sits inside the subcircuit that holds the instances, before its .ends.
    """
    lines = netlist.splitlines()
    moved = 0
    ends = None
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] in instances:
            if len(fields) <= pin or fields[pin] != node:
                raise ValueError(f"{fields[0]}: pin {pin} is not on {node}: {line}")
            fields[pin] = f"{node}_LOOP"
            lines[index] = " ".join(fields)
            moved += 1
        elif fields and fields[0].lower() == ".ends" and moved and ends is None:
            ends = index
    if moved != len(instances) or ends is None:
        raise ValueError(f"found {moved} of {len(instances)} instances ({', '.join(instances)})")
    lines.insert(ends, f"VLOOP {node}_LOOP {node} dc 0 ac 1")
    return "\n".join(lines) + "\n"


def phase_margin(frequency, loop):
    """Smallest phase margin, in degrees, over the frequencies where |loop| falls through 1.

    `loop` is the complex loop gain, near 0 degrees where negative feedback is strongest. A load
    loop under a DC servo has little gain at DC, where the servo holds the node, so the phase is
    referred to the frequency of the largest gain: it is unwrapped over the whole sweep and then
    shifted by whole turns to lie in [-270, 90) there, so an inverted loop gets a negative margin.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 2 or frequency.size != loop.size or np.any(np.diff(frequency) <= 0):
        raise ValueError("the loop gain needs two or more points on a rising frequency scale")
    magnitude = np.abs(loop)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise ValueError("the loop gain has zero or non-finite points")
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise ValueError(f"loop gain at most {magnitude[peak]:.3g}: the loop is open or the break is wrong")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.floor((phase[peak] + 270) / 360)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    falls = falls[falls >= peak]
    if falls.size == 0:
        raise ValueError(f"the loop gain never falls through 1 below {frequency[-1]:g} Hz")
    margins = []
    for index in falls:
        share = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    return min(margins)


def crossover(frequency, loop):
    """The highest frequency at which |loop| falls through 1, interpolated in log-log."""
    magnitude = np.abs(np.asarray(loop, dtype=complex))
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise ValueError("the loop gain never falls through 1")
    index = falls[-1]
    share = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))


def worst(margins):
    """The name and value of the smallest of `margins` (name: degrees)."""
    if not margins:
        raise ValueError("no loop was measured")
    name = min(margins, key=margins.get)
    return name, margins[name]


def channel_deck(title, range_level, nodesets, control, cells=()):
    """The unshunted channel at the threshold, electrode quiet, from `nodesets`, running `control`."""
    return corner_deck(f"""* stab: {title}
.param range_level={range_level}
.include {BENCHES / 'threshold.spice'}
Vsig ESIG VREF 0
{nodesets}
{SMALL_SIGNAL}
.control
{control}
.endc""", cells=cells, chain=CHAIN_UNSHUNTED)


def operating_point(folder, range_level):
    """Nodesets of the channel's DC state, from a settled power-up.

    The loops are then broken from a converged operating point of the same circuit: a source of
    0 V in series with a gate changes nothing at DC, so each broken deck's Newton starts at its solution.
    """
    nodesets, (time, aout, _) = power_up(folder, range_level, SETTLE)
    drift = resting_drift(time, aout)
    print(f"settle_drift_{range_level}_mv = {drift * 1e3:.4g}")
    if drift > REST_DRIFT:
        raise StateError(f"AOUT still moves {drift * 1e3:.3g} mV in the last {REST_SPAN * 1e3:g} ms of the "
                         f"power-up, over {REST_DRIFT * 1e3:g} mV: the servos are not at rest")
    name = f"operating_{range_level}"
    log = run(name, channel_deck(f"operating point, range level {range_level}", range_level, nodesets, f"""op
let rest = v(aout) - v(vref)
echo aout_rest = $&rest
wrnodev {name}.txt"""), folder)
    check_state(log)
    return "\n".join(node_voltages(folder / f"{name}.txt", ".nodeset"))


def resting_drift(time, aout, span=REST_SPAN):
    """How far AOUT moves (largest minus smallest) over the last `span` of a power-up."""
    time, aout = np.asarray(time, float), np.asarray(aout, float)
    if time.size < 2 or time[-1] - time[0] < span:
        raise WaveformError(f"the power-up is shorter than {span:g} s")
    last = time >= time[-1] - span
    return float(aout[last].max() - aout[last].min())


def deck(loop, range_level, netlist_file, nodesets):
    """A deck for one loop: the channel with one block broken, at the corner, from the channel's operating point."""
    _, _, _, node, seen, block = LOOPS[loop]
    return channel_deck(f"{loop} loop, range level {range_level}", range_level, nodesets, f"""ac dec 40 0.01 1meg
let loop = -v({seen})/v({block}.{node.lower()}_loop)
wrdata loop.txt real(loop) imag(loop)""", cells=[netlist_file])


def check_state(log):
    """Refuse an operating point that ngspice found by its transient fallback, or whose AOUT is far from VREF."""
    if "Transient op" in log:
        raise StateError("ngspice fell back to a transient operating point: the state is not the channel's")
    rest = printed(log, "aout_rest")
    if abs(rest) > REST_LIMIT:
        raise StateError(f"AOUT rests {rest * 1e3:.4g} mV from VREF: the state is not the channel's")
    return rest


def measure(folder, loop, range_name, nodesets):
    """Write the broken cell and its deck, simulate, and return (margin, crossover in Hz)."""
    cell, instances, pin, node, _, _ = LOOPS[loop]
    netlist_file = folder / f"{loop}_{cell}"
    netlist_file.write_text(broken((CELLS / cell).read_text(), instances, pin, node))
    name = f"{loop}_{range_name}"
    log = run(name, deck(loop, RANGES[range_name], netlist_file, nodesets), folder)
    if "Transient op" in log:
        raise StateError(f"{name}: ngspice fell back to a transient operating point from the channel's own")
    loop_file = folder / "loop.txt"
    frequency, (real, imaginary) = read_wrdata(loop_file, 2)
    loop_file.rename(folder / f"{name}.txt")
    gain = real + 1j * imaginary
    return phase_margin(frequency, gain), crossover(frequency, gain)


def main():
    folder = Path(setting("DIR"))
    margins = {}
    try:
        for range_name, range_level in RANGES.items():
            nodesets = operating_point(folder, range_level)
            for loop in LOOPS:
                if loop == "gain_in" and range_name != "hi":
                    continue
                margin, frequency = measure(folder, loop, range_name, nodesets)
                name = loop if loop == "gain_in" else f"{loop}_{range_name}"
                margins[name] = margin
                print(f"{name}_pm_deg = {margin:.4g}")
                print(f"{name}_crossover_hz = {frequency:.4g}")
        _, margin = worst(margins)
    except (SimulationError, WaveformError, ValueError) as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
