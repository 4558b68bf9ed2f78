"""SPEF: read and write *D_NET (IEEE 1481, detailed nets).

Units come from each file's own *T_UNIT, *C_UNIT and *R_UNIT lines; inside Cerise they are
s, F and ohm. A missing unit line, a node that is neither a pin of the net's *CONN nor one
of its own internal nodes (NET:N), a resistor loop, a node that no resistor path joins to
the driver, and a coupling capacitor are errors.

A net read from SPEF becomes a tree of the five node kinds: every node is a Wire whose R is
the resistor from its parent (the driver's node has R = 0), every grounded capacitance is an
unnamed InPin at its node, and every sink pin is a named InPin, or a Buffer where the pin's
instance drives another net of the file (architecture section 4: a Buffer starts a new net).
"""

import dataclasses
import re
from pathlib import Path

from ..model import tree as treemod

T_UNITS = {"S": 1.0, "MS": 1e-3, "US": 1e-6, "NS": 1e-9, "PS": 1e-12, "FS": 1e-15}
C_UNITS = {"F": 1.0, "MF": 1e-3, "UF": 1e-6, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


class SpefError(Exception):
    """A SPEF file that cannot be read as Cerise reads it."""


@dataclasses.dataclass
class Net:
    """One *D_NET: total C (F) as declared, its pins, grounded caps (F) and resistors (ohm)."""

    name: str
    total_c: float
    pins: dict  # pin -> (direction, cell or None)
    caps: dict  # node -> F
    resistors: list  # (node, node, ohm)

    @property
    def driver(self):
        drivers = [pin for pin, (direction, _) in self.pins.items() if direction in ("O", "B")]
        if len(drivers) != 1:
            raise SpefError(f"net {self.name} has {len(drivers)} driving pins; one is needed")
        return drivers[0]

    @property
    def sinks(self):
        return [pin for pin, (direction, _) in self.pins.items() if direction == "I"]

    def children(self):
        """{node: [(child, ohm)]} from the driver's node, and the order reached. Loops and strays are errors."""
        links = {}
        for a, b, ohms in self.resistors:
            links.setdefault(a, []).append((b, ohms))
            links.setdefault(b, []).append((a, ohms))
        root, seen, order, below = self.driver, {self.driver}, [self.driver], {}
        todo = [root]
        while todo:
            node = todo.pop(0)
            below[node] = []
            parent_links = 0
            for other, ohms in links.get(node, []):
                if other in seen:
                    parent_links += 1
                    continue
                seen.add(other)
                order.append(other)
                below[node].append((other, ohms))
                todo.append(other)
            if parent_links > (0 if node == root else 1):
                raise SpefError(f"net {self.name}: a resistor loop closes at node {node}")
        stray = sorted((set(links) | set(self.caps) | set(self.pins)) - seen)
        if stray:
            raise SpefError(f"net {self.name}: node {stray[0]} is joined to the driver by no resistor path")
        return below, order


@dataclasses.dataclass
class Spef:
    """A read SPEF file: design name, nets in file order, and the units as read (s, F, ohm per unit)."""

    design: str
    nets: dict
    units: dict


def _unit(text, key, table, path):
    match = re.search(rf"^\*{key}\s+([\d.eE+-]+)\s+(\w+)", text, re.M)
    if not match:
        raise SpefError(f"{path}: no *{key} line")
    scale = table.get(match[2].upper())
    if scale is None:
        raise SpefError(f"{path}: *{key} has unknown unit {match[2]}")
    return float(match[1]) * scale


def read(path):
    """A Spef from a file. Errors name the file and what is wrong."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpefError(f"{path}: cannot be read: {error.strerror}") from None
    text = re.sub(r"//[^\n]*", "", text)
    units = {"t": _unit(text, "T_UNIT", T_UNITS, path), "c": _unit(text, "C_UNIT", C_UNITS, path),
             "r": _unit(text, "R_UNIT", R_UNITS, path)}
    delimiter = (re.search(r"^\*DELIMITER\s+(\S)", text, re.M) or [None, ":"])[1]
    design = (re.search(r'^\*DESIGN\s+"([^"]*)"', text, re.M) or [None, ""])[1]
    if re.search(r"^\*R_NET\b", text, re.M):
        raise SpefError(f"{path}: *R_NET is written by Cerise but not read; give *D_NET")
    nets = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)\s*$(.*?)^\*END\s*$", text, re.S | re.M):
        name, total, body = match[1], float(match[2]) * units["c"], match[3]
        net = Net(name, total, {}, {}, [])
        section = None
        for number, line in enumerate(body.splitlines(), 1):
            words = line.split()
            if not words:
                continue
            if words[0] in ("*CONN", "*CAP", "*RES"):
                section = words[0]
                continue
            if section == "*CONN" and words[0] in ("*I", "*P"):
                if len(words) < 3:
                    raise SpefError(f"{path}: net {name}: garbled *CONN line {line.strip()!r}")
                cell = words[words.index("*D") + 1] if "*D" in words else None
                net.pins[words[1]] = (words[2], cell)
            elif section == "*CAP" and len(words) == 3:
                node = _known(net, words[1], delimiter, path)
                net.caps[node] = net.caps.get(node, 0.0) + float(words[2]) * units["c"]
            elif section == "*CAP" and len(words) == 4:
                raise SpefError(f"{path}: net {name}: coupling capacitor {words[0]} is not read")
            elif section == "*RES" and len(words) == 4:
                net.resistors.append((_known(net, words[1], delimiter, path), _known(net, words[2], delimiter, path),
                                      float(words[3]) * units["r"]))
            else:
                raise SpefError(f"{path}: net {name}: cannot read {line.strip()!r}")
        net.children()
        nets[name] = net
    if not nets:
        raise SpefError(f"{path}: no *D_NET")
    return Spef(design, nets, units)


def _known(net, node, delimiter, path):
    if node in net.pins:
        return node
    head, _, tail = node.rpartition(delimiter)
    if head == net.name and tail.isdigit():
        return node
    raise SpefError(f"{path}: net {net.name}: unknown node {node}")


def build_trees(spef, driver_model, sink_cap):
    """{net: root node} of every net not driven through a Buffer, and {pin: sink node}.

    driver_model(cell, pin) -> (drive resistance in ohm, intrinsic delay in s) of a driving pin.
    sink_cap(cell, pin) -> capacitance in F of a sink pin. Values may be floats or sympy numbers.
    """
    driven_by = {}
    for net in spef.nets.values():
        instance = net.driver.split(":")[0]
        driven_by[instance] = net
    built, sinks = {}, {}

    def grow(net, root):
        below, order = net.children()
        hubs = {net.driver: root}
        for node in order:
            hub = hubs[node]
            if node in net.caps:
                hub.add_child(treemod.InPin(net.caps[node]))
            if node in net.pins and net.pins[node][0] == "I":
                instance, _, pin = node.rpartition(":")
                cell = net.pins[node][1]
                if instance in driven_by and driven_by[instance] is not net:
                    inner = driven_by[instance]
                    resistance, delay = driver_model(inner.pins[inner.driver][1], inner.driver.split(":")[-1])
                    buffer = treemod.Buffer(sink_cap(cell, pin), resistance, delay, name=instance)
                    hub.add_child(buffer)
                    start = buffer.set_sink(treemod.Wire(0, 0, name=inner.driver))
                    grow(inner, start)
                    built[inner.name] = buffer
                    sinks[node] = buffer
                else:
                    sinks[node] = hub.add_child(treemod.InPin(sink_cap(cell, pin), name=node))
            for child, ohms in below[node]:
                hubs[child] = hub.add_child(treemod.Wire(ohms, 0, name=child))

    roots = {}
    for net in spef.nets.values():
        instance = net.driver.split(":")[0]
        if any(instance == sink.split(":")[0] for other in spef.nets.values() for sink in other.sinks if other is not net):
            continue
        resistance, delay = driver_model(net.pins[net.driver][1], net.driver.split(":")[-1])
        root = treemod.OutPin(resistance, delay, name=net.driver)
        grow(net, root.set_sink(treemod.Wire(0, 0, name=net.driver)))
        roots[net.name] = root
        built[net.name] = root
    missing = [name for name in spef.nets if name not in built]
    if missing:
        raise SpefError(f"net {missing[0]} is driven by a buffer that no net reaches")
    return roots, built, sinks


def write_dnet(lines, name, pins, caps, resistors, cap_unit=1e-15, res_unit=1.0):
    """Append one *D_NET to lines. pins: [(pin, direction, cell)]; caps: {node: F}; resistors: [(a, b, ohm)]."""
    total = sum(caps.values())
    lines.append(f"*D_NET {name} {total / cap_unit:.6g}")
    lines.append("*CONN")
    for pin, direction, cell in pins:
        lines.append(f"*I {pin} {direction} *D {cell}")
    lines.append("*CAP")
    for number, (node, farads) in enumerate(caps.items(), 1):
        lines.append(f"{number} {node} {farads / cap_unit:.6g}")
    lines.append("*RES")
    for number, (a, b, ohms) in enumerate(resistors, 1):
        lines.append(f"{number} {a} {b} {ohms / res_unit:.6g}")
    lines.append("*END")
    lines.append("")


def header(design, comment):
    """The SPEF header lines, units 1 PS, 1 FF, 1 OHM; comment is a // line that says what made the file."""
    return [f"// {comment}", '*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "0"', '*VENDOR "Cerise"',
            '*PROGRAM "cerise"', '*VERSION "0.1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :",
            "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
