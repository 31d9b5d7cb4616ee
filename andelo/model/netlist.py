"""What hangs on a net of the simulated channel: transconductor units by pin, and capacitors.

ngspice keeps the first definition of a subcircuit, so files are read in the order the chain
decks include them (the sign-off tool's cell netlist first) and a later definition is ignored.
"""

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

UNITS = ("ota_narrow", "ota_wide")
UNIT_PINS = ("INP", "INN", "OUT", "VB", "VDD", "VSS")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(ValueError):
    """A netlist that cannot be read, or that lacks what the model counts."""


def value(text):
    """A SPICE number with its scale suffix (2.5u, 14p, 1meg)."""
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"{text!r} is not a SPICE number")
    number, suffix = found.groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    source: str = ""


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instance(line):
    """An X or C element: its nodes, model (subcircuit name, or 'C') and parameters."""
    fields = line.replace(" = ", "=").split()
    name = fields[0]
    positional = [item for item in fields[1:] if "=" not in item]
    parameters = {}
    for item in fields[1:]:
        if "=" in item:
            key, text = item.split("=", 1)
            parameters[key.lower()] = text
    if name[0].upper() == "C":
        if len(positional) < 3:
            raise NetlistError(f"capacitor without a value: {line}")
        return Instance(name, positional[:2], "C", {"c": positional[2], **parameters})
    return Instance(name, positional[:-1], positional[-1], parameters)


class Netlist:
    """Subcircuits of one or more SPICE files, with the deck's top-level elements as subcircuit ''."""

    def __init__(self, paths):
        self.subcircuits = {"": Subcircuit("", [])}
        self.read_files = []
        for path in paths:
            self.read(Path(path))

    def read(self, path):
        path = path.resolve()
        if path in self.read_files:
            return
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        self.read_files.append(path)
        current = self.subcircuits[""]
        defining = None
        for line in logical_lines(path.read_text()):
            word = line.split()[0].lower()
            if word == ".include":
                target = line.split(None, 1)[1].strip().strip("'\"")
                self.read(path.parent / target if not Path(target).is_absolute() else Path(target))
            elif word == ".subckt":
                fields = line.split()
                ports = [item for item in fields[2:] if "=" not in item]
                defining = Subcircuit(fields[1].lower(), ports, source=str(path))
                current = defining
            elif word == ".ends":
                if defining is not None and defining.name not in self.subcircuits:
                    self.subcircuits[defining.name] = defining
                defining, current = None, self.subcircuits[""]
            elif word[0] in "xc":
                current.instances.append(instance(line))

    def subcircuit(self, name):
        try:
            return self.subcircuits[name.lower()]
        except KeyError:
            raise NetlistError(f"no subcircuit {name} in {', '.join(map(str, self.read_files))}") from None

    def attached(self, subcircuit, node, leaves):
        """Every leaf instance on `node` of `subcircuit`, looking down the hierarchy.

        Returns (instance, pin) pairs, pin being the leaf's own port name on the net (for C and
        other leaves, their node position). A subcircuit that is not defined in the netlist and
        is not in `leaves` (a kit device) is left out.
        """
        found = []
        cell = self.subcircuit(subcircuit)
        for item in cell.instances:
            for position, net in enumerate(item.nodes):
                if net.lower() != node.lower():
                    continue
                model = item.model.lower()
                if model in leaves or item.model == "C":
                    pins = UNIT_PINS if model in UNITS else None
                    found.append((item, pins[position] if pins else position))
                elif model in self.subcircuits:
                    inner = self.subcircuits[model]
                    if position < len(inner.ports):
                        found.extend(self.attached(model, inner.ports[position], leaves))
        return found

    def count(self, subcircuit, sizing, **pins):
        """Units of `sizing` placed directly in `subcircuit` whose pins sit on the given nets.

        count("amp", "ota_narrow", INN="OA", OUT="OA", VB="IREF") counts stage A's load units.
        """
        cell = self.subcircuit(subcircuit)
        total = 0
        for item in cell.instances:
            if item.model.lower() != sizing or len(item.nodes) != len(UNIT_PINS):
                continue
            nets = dict(zip(UNIT_PINS, (net.lower() for net in item.nodes)))
            total += all(nets[pin] == net.lower() for pin, net in pins.items())
        return total

    def units(self, subcircuit, node):
        """Counts of unit pins on `node`, keyed by (sizing, pin): ('ota_narrow', 'OUT') -> 6."""
        return Counter((item.model.lower(), pin) for item, pin in self.attached(subcircuit, node, UNITS)
                       if item.model.lower() in UNITS)

    def capacitors(self, subcircuit, node):
        """The capacitors on `node`: cap_cmim plate areas and perimeters (m2, m), cparasitic and plain C (F)."""
        area = perimeter = parasitic = plain = 0.0
        plates = 0
        for item, _ in self.attached(subcircuit, node, ("cap_cmim", "cparasitic")):
            model = item.model.lower()
            if model == "cap_cmim":
                width, length = value(item.parameters["w"]), value(item.parameters["l"])
                area += width * length
                perimeter += 2 * (width + length)
                plates += 1
            elif model == "cparasitic":
                parasitic += value(item.parameters["c"])
            else:
                plain += value(item.parameters["c"])
        return {"area": area, "perimeter": perimeter, "plates": plates, "parasitic": parasitic, "plain": plain}
