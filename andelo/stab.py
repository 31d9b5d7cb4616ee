"""stab: phase margin of each feedback loop of the channel, by Middlebrook's voltage injection.

Each loop is broken at a gate (a load unit's INN, an injection unit's INP) by a source in series,
in a copy of the block's netlist written to the run folder. The gate side is driven from the
other side through the source, so the loop keeps its DC state, and the loop gain is
-v(node) / v(gate side). Gate impedance is far above the node's at every crossover here, which
is what the single injection needs.
"""

import sys
from pathlib import Path

import numpy as np

from .spice import ROOT, SimulationError, run, setting
from .waveform import WaveformError, read_wrdata

CELLS = ROOT / "cells"

# loop name: (cell file, instances broken, pin position, node broken, the node seen from the deck)
LOOPS = {
    "stage_a": ("amp.spice", ["XAL1", "XAL2", "XAL3", "XAL4"], 2, "OA", "xamp.oa"),
    "stage_b": ("amp.spice", ["XBL"], 2, "AOUT", "aout"),
    "servo_a": ("amp.spice", ["XAI"], 1, "SA", "xamp.sa"),
    "servo_b": ("amp.spice", ["XBI"], 1, "SB", "xamp.sb"),
    "gain_in": ("gain_in.spice", ["XL"], 2, "OUT", "gout"),
}
RANGES = {"hi": 1, "lo": 0}

# The amplifier's servos run on pA, so Newton finds no operating point for it: the amplifier's
# operating point is the end of a 150 ms transient from 0 V. That transient can stop with
# 'timestep too small'; a failed attempt costs minutes of CPU, so one step is tried and the bench
# stops at the first loop that has no operating point.
OPERATING_STEPS = ["150u"]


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


def deck(loop, range_level, netlist_file, step=OPERATING_STEPS[0]):
    """A deck for one loop: the broken block, biased by the bias tree from IBIAS, at the corner."""
    cell, _, _, node, seen = LOOPS[loop]
    if cell == "gain_in.spice":
        # The filter's input unit as the load on GOUT. Its output is held by a source of its own:
        # into VREF's 10 kOhm it would move the load's INP and close a second loop.
        circuit = """Rtip VREF ELECP {rsrc/2}
Rring VREF ELECN {rsrc/2}
Xgain ELECP ELECN GOUT VREF IGAIN VDD 0 gain_in
XBP IBPF IBPF VDD VDD sg13_hv_pmos w=2u l=10u
Xfilter GOUT VREF FILTER IBPF VDD 0 ota_narrow
Vfilter FILTER 0 {vdd/2}
XwG GOUT 0 cparasitic c=30f"""
        probe = "xgain"
        settings = [".options method=gear reltol=1e-4", ".control", "set num_threads=1"]
    else:
        circuit = f"""Vrange RANGE 0 {{{range_level}*vdd}}
Vrangeb RANGEB 0 {{{1 - range_level}*vdd}}
Xamp VREF AOUT RANGE RANGEB VREF IAMP ISRVA ISRVB VDD 0 amp
XwA AOUT 0 cparasitic c=30f
Caout AOUT 0 0.5p"""
        probe = "xamp"
        settings = [".options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15", ".control", "set num_threads=1",
                    f"optran 0 0 0 {step} 150m 0"]
    lines = [
        f"* stab: {loop} loop, range level {range_level}",
        f".include {setting('HEADER')}",
        f".include {setting('NETLIST')}",
        f".include {netlist_file}",
        "Vdd VDD 0 {vdd}",
        "Vmid MID 0 {vdd/2}",
        "Rref MID VREF 10k",
        "Cref VREF 0 1n",
        "Ibias IBIAS 0 {ibias}",
        "Xbias IBIAS IGAIN IBPF IAMP ICMP ISRVA ISRVB VDD 0 bias",
        circuit,
        *settings,
        "ac dec 40 0.01 1meg",
        f"let loop = -v({seen})/v({probe}.{node.lower()}_loop)",
        "wrdata loop.txt real(loop) imag(loop)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(folder, loop, range_name):
    """Write the broken cell and its deck, simulate, and return (margin, crossover in Hz)."""
    cell, instances, pin, node, _ = LOOPS[loop]
    netlist_file = folder / f"{loop}_{cell}"
    netlist_file.write_text(broken((CELLS / cell).read_text(), instances, pin, node))
    name = f"{loop}_{range_name}"
    for step in OPERATING_STEPS:
        try:
            run(name, deck(loop, RANGES[range_name], netlist_file, step), folder)
            break
        except SimulationError as error:
            if "Transient op failed" not in str(error) or step == OPERATING_STEPS[-1]:
                raise
    loop_file = folder / "loop.txt"
    frequency, (real, imaginary) = read_wrdata(loop_file, 2)
    loop_file.rename(folder / f"{name}.txt")
    gain = real + 1j * imaginary
    return phase_margin(frequency, gain), crossover(frequency, gain)


def main():
    folder = Path(setting("DIR"))
    margins = {}
    try:
        for loop in LOOPS:
            for range_name in (["hi"] if loop == "gain_in" else RANGES):
                margin, frequency = measure(folder, loop, range_name)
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
