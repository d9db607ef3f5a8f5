"""Gate loads and line drivers read from the cells' SPICE netlist."""

import dataclasses
import re
from pathlib import Path

from . import MarginError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


TOP = Path(__file__).resolve().parent.parent / "cells" / "welltimed_sram.spice"


class NetlistError(MarginError):
    """A netlist that does not hold what the slices need."""


@dataclasses.dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    instances: list
    capacitors: list = dataclasses.field(default_factory=list)


def number(text):
    """A SPICE number with its scale suffix, such as 0.9u or 45f."""
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def _split(words):
    nodes, params = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(word.lower())
    return nodes, params


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def parse(text):
    """Subcircuits by lower-case name; the first definition wins, as in ngspice."""
    subckts, current = {}, None
    for line in _lines(text):
        # keep key=value pairs whole when spaces stand around the equals sign
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0].lower()
        if head == ".subckt":
            ports, defaults = _split(words[2:])
            name = words[1].lower()
            current = None if name in subckts else Subckt(name, ports, defaults, [])
            if current:
                subckts[name] = current
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "c":
            nodes, _ = _split(words[1:])
            if len(nodes) != 3:
                raise NetlistError(f"capacitor {words[0]} of {current.name} is not two nodes and a value: {line[:80]!r}")
            # a capacitor set by a parameter is kept unread, and only refused where a net's total needs it
            value = None if "{" in nodes[2] else number(nodes[2])
            current.capacitors.append((nodes[0], nodes[1], value))
        elif current is not None and head[0] in "xm":
            nodes, params = _split(words[1:])
            if len(nodes) < 2:
                raise NetlistError(f"instance {words[0]} of {current.name} has no cell: {line[:80]!r}")
            current.instances.append(Instance(head, nodes[:-1], nodes[-1], params))
    return subckts


def read_extracted(folder, cells):
    """Text of the extracted netlists of the drawn cells, which make extracted writes."""
    paths = [folder / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise NetlistError(f"no extracted netlist {', '.join(missing)}; run make extracted first")
    return "".join(path.read_text() for path in paths)


def net_capacitance(subckts, cell, net):
    """Farads of the capacitors of a cell on one net, coupling capacitors counted to ground."""
    if cell not in subckts:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    net = net.lower()
    touching = [value for first, second, value in subckts[cell].capacitors if first != second and net in (first, second)]
    if None in touching:
        raise NetlistError(f"a capacitor of {cell} on {net} is set by a parameter")
    return sum(touching)


def _value(text, scope):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        key = text[1:-1].strip().lower()
        if key not in scope:
            raise NetlistError(f"parameter {key} has no value")
        return _value(scope[key], {})
    return number(text)


def _is_mos(cell):
    return "nmos" in cell or "pmos" in cell


def gate_load(subckts, cell, port):
    """Total gate width by (model, length), in metres, of the MOS gates that a port of a cell drives."""
    totals = {}

    def walk(name, node, scope):
        if name not in subckts:
            raise NetlistError(f"the netlist has no subcircuit {name}")
        subckt = subckts[name]
        local = {**subckt.defaults, **scope}
        for instance in subckt.instances:
            params = {key: str(_value(value, local)) if "{" in value else value
                      for key, value in instance.params.items()}
            if _is_mos(instance.cell):
                if len(instance.nodes) != 4:
                    raise NetlistError(f"MOS {instance.name} in {name} has {len(instance.nodes)} nodes, not 4")
                if instance.nodes[1] == node:
                    if "w" not in params or "l" not in params:
                        raise NetlistError(f"MOS {instance.name} in {name} has no w or l")
                    key = (instance.cell, _value(params["l"], {}))
                    totals[key] = totals.get(key, 0.0) + _value(params["w"], {})
            elif instance.cell in subckts:
                inner = subckts[instance.cell]
                if len(inner.ports) != len(instance.nodes):
                    raise NetlistError(f"{instance.name} in {name} has {len(instance.nodes)} nodes, {inner.name} has {len(inner.ports)} ports")
                for pin, net in zip(inner.ports, instance.nodes):
                    if net == node:
                        walk(inner.name, pin, params)

    if cell not in subckts:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    ports = subckts[cell].ports
    if port.lower() not in ports:
        raise NetlistError(f"{cell} has no port {port}")
    walk(cell, port.lower(), {})
    return totals


@dataclasses.dataclass(frozen=True)
class Driver:
    """The output stage of a cell on a port: an inverter of the gate library, or a NOR2 whose other input is
    a port of the cell, which a copy holds low. input is the net that the copy's source drives."""

    cell: str
    input: str
    params: tuple
    low_inputs: tuple = ()

    def nodes(self, driven):
        """Input nodes of a copy, in the gate's order, with driven on the input and the held ones low."""
        return ["0" if index in self.low_inputs else driven for index in range(1 if self.cell == "inv" else 2)]


def driver(subckts, cell, port):
    """The output stage of a cell that drives the port."""
    if cell not in subckts:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    port = port.lower()
    ports = subckts[cell].ports
    found = []
    for instance in subckts[cell].instances:
        if instance.cell == "inv" and len(instance.nodes) == 4 and instance.nodes[1] == port:
            found.append(Driver("inv", instance.nodes[0], tuple(sorted(instance.params.items()))))
        elif instance.cell == "nor2" and len(instance.nodes) == 5 and instance.nodes[2] == port:
            held = tuple(index for index in (0, 1) if instance.nodes[index] in ports)
            inner = [instance.nodes[index] for index in (0, 1) if index not in held]
            if len(held) != 1 or len(inner) != 1:
                raise NetlistError(f"{port} of {cell} comes from a NOR2 without exactly one inner input, so the "
                                   "bisection slice cannot copy its driver")
            found.append(Driver("nor2", inner[0], tuple(sorted(instance.params.items())), held))
    if len(found) != 1:
        raise NetlistError(f"{port} of {cell} is driven by {len(found)} inverters, so the bisection slice cannot copy its driver")
    return found[0]


def top_wire(path=TOP):
    """Farads of estimated wire on each line of the top level, from its kit capacitors, by lower-case net."""
    try:
        subckts = parse(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read the top level {path}: {error}") from None
    if "welltimed_sram" not in subckts:
        raise NetlistError(f"{path} has no subcircuit welltimed_sram")
    wire = {}
    for instance in subckts["welltimed_sram"].instances:
        if instance.cell != "cparasitic":
            continue
        if len(instance.nodes) != 2 or instance.nodes[1] != "vss" or "c" not in instance.params:
            raise NetlistError(f"wire {instance.name} of the top level is not a capacitor from a line to VSS")
        wire[instance.nodes[0]] = wire.get(instance.nodes[0], 0.0) + number(instance.params["c"])
    if not wire:
        raise NetlistError(f"the top level {path} carries no wire")
    return wire
