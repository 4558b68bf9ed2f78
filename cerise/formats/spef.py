import dataclasses
import math
import re
from pathlib import Path

from ..model import tree as treemod
from ..units import CAPACITANCE, FF, OHM, RESISTANCE, TIME


class SpefError(Exception):
    """A SPEF file that cannot be read as Cerise reads it."""


@dataclasses.dataclass
class Net:
    """One *D_NET: total C (F) as declared, its pins, grounded caps (F) and resistors (ohm).

    source is "file:line" of the *D_NET line; errors of the net begin with it.
    """

    name: str
    total_c: float
    pins: dict  # pin -> (direction, cell or None)
    caps: dict  # node -> F
    resistors: list  # (node, node, ohm)
    source: str = dataclasses.field(default="", compare=False)

    def error(self, text):
        """A SpefError about this net, naming its file and line where they are known."""
        return SpefError(f"{self.source}: net {self.name}{text}" if self.source else f"net {self.name}{text}")

    @property
    def driver(self):
        drivers = [pin for pin, (direction, _) in self.pins.items() if direction in ("O", "B")]
        if len(drivers) != 1:
            raise self.error(f" has {len(drivers)} driving pins; one is needed")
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
                raise self.error(f": a resistor loop closes at node {node}")
        stray = sorted((set(links) | set(self.caps) | set(self.pins)) - seen)
        if stray:
            raise self.error(f": node {stray[0]} is joined to the driver by no resistor path")
        return below, order


@dataclasses.dataclass
class Spef:
    """A read SPEF file: its nets in file order."""

    nets: dict


# READING

# The declared total of a *D_NET may differ from the sum of its caps by this share.
TOTAL_TOLERANCE = 1e-3  # share of the sum
# Each unit line's table of unit names; a name is looked up in lower case, and only an ASCII one.
UNITS = {"*T_UNIT": ("t", TIME), "*C_UNIT": ("c", CAPACITANCE), "*R_UNIT": ("r", RESISTANCE)}


def _amount(word, scale, where, what):
    """A finite, non-negative number of the file times scale."""
    try:
        value = float(word)
    except ValueError:
        raise SpefError(f"{where}: {what} {word!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise SpefError(f"{where}: {what} {word} is not a finite number of zero or more")
    return value * scale


def _header(path, lines):
    """Units (s, F, ohm per unit) and delimiter from the header lines."""
    # Unit and delimiter lines
    units, seen, delimiter = {}, {}, None
    for number, line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] in UNITS:
            key, table = UNITS[words[0]]
            if words[0] in seen:
                raise SpefError(f"{path}:{number}: second {words[0]} line (first at line {seen[words[0]]})")
            seen[words[0]] = number
            if len(words) != 3:
                raise SpefError(f"{path}:{number}: garbled {words[0]} line {line.strip()!r}; "
                                f"give {words[0]} <scale> <unit>")
            try:
                scale = float(words[1])
            except ValueError:
                scale = math.nan
            if not math.isfinite(scale) or scale <= 0:
                raise SpefError(f"{path}:{number}: {words[0]} scale {words[1]!r} is not a positive number")
            unit = table.get(words[2].lower()) if words[2].isascii() else None
            if unit is None:
                raise SpefError(f"{path}:{number}: {words[0]} has unknown unit {words[2]}")
            units[key] = scale * unit
        elif delimiter is None and (match := re.match(r"\*DELIMITER\s+(\S)", line.lstrip())):
            delimiter = match[1]

    # Every unit given
    for keyword, (key, _) in UNITS.items():
        if key not in units:
            raise SpefError(f"{path}: no {keyword} line")
    return {key: units[key] for key in ("t", "c", "r")}, delimiter or ":"


def read(path):
    """A Spef from a file. Errors name the file, and the line and net where there is one."""
    # Text and header
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpefError(f"{path}: cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SpefError(f"{path}: is not text") from None
    lines = [(number, line.split("//", 1)[0]) for number, line in enumerate(text.split("\n"), 1)]
    units, delimiter = _header(path, lines)

    # Nets, line by line
    nets, starts, net, section = {}, {}, None, None
    for number, line in lines:
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        if words[0] == "*R_NET":
            raise SpefError(f"{where}: *R_NET is not read; give *D_NET")

        # A net's first line
        if words[0] == "*D_NET":
            if net is not None:
                raise net.error(f" has no *END before the *D_NET of line {number}")
            if len(words) != 3:
                raise SpefError(f"{where}: garbled *D_NET line {line.strip()!r}; give *D_NET <net> <total C>")
            name = words[1]
            if name in starts:
                raise SpefError(f"{where}: net {name} is declared again (first at line {starts[name]})")
            starts[name] = number
            total = _amount(words[2], units["c"], f"{where}: net {name}", "total C")
            net, section = Net(name, total, {}, {}, [], source=where), None
            continue

        # Between nets
        if net is None:
            # Net sections outside a net would be lost.
            if words[0] in ("*CONN", "*CAP", "*RES", "*END"):
                raise SpefError(f"{where}: {words[0]} outside a *D_NET")
            continue

        # Sections of a net
        where = f"{where}: net {net.name}"
        if words[0] in ("*CONN", "*CAP", "*RES", "*END") and len(words) != 1:
            raise SpefError(f"{where}: garbled {words[0]} line {line.strip()!r}")
        if words[0] == "*END":
            _close(net)
            nets[net.name], net = net, None
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif section == "*CONN" and words[0] in ("*I", "*P"):
            if len(words) < 3 or words[-1] == "*D":
                raise SpefError(f"{where}: garbled *CONN line {line.strip()!r}")
            if words[2] not in ("I", "O", "B"):
                raise SpefError(f"{where}: pin {words[1]} has direction {words[2]}; give I, O or B")
            if words[1] in net.pins:
                raise SpefError(f"{where}: pin {words[1]} is given twice")
            cell = words[words.index("*D") + 1] if "*D" in words else None
            net.pins[words[1]] = (words[2], cell)
        elif section == "*CAP" and len(words) == 3:
            node = _known(net, words[1], delimiter, where)
            net.caps[node] = net.caps.get(node, 0.0) + _amount(words[2], units["c"], where, f"cap {words[0]}")
        elif section == "*CAP" and len(words) == 4:
            raise SpefError(f"{where}: coupling capacitor {words[0]} is not read")
        elif section == "*RES" and len(words) == 4:
            net.resistors.append((_known(net, words[1], delimiter, where), _known(net, words[2], delimiter, where),
                                  _amount(words[3], units["r"], where, f"resistor {words[0]}")))
        else:
            raise SpefError(f"{where}: cannot read {line.strip()!r}")

    # Whole file
    if net is not None:
        raise net.error(" has no *END")
    if not nets:
        raise SpefError(f"{path}: no *D_NET")
    return Spef(nets)


def _close(net):
    """The checks of a whole net: one driver, a tree of resistors, and its declared total."""
    net.children()
    total = sum(net.caps.values())
    if abs(net.total_c - total) > TOTAL_TOLERANCE * total:
        raise net.error(f": declared total C {net.total_c:.6g} F differs from its caps' sum {total:.6g} F "
                        f"by more than {TOTAL_TOLERANCE:.1%}")


def _known(net, node, delimiter, where):
    if node in net.pins:
        return node
    head, _, tail = node.rpartition(delimiter)
    if head == net.name and tail.isdigit():
        return node
    raise SpefError(f"{where}: unknown node {node}")


# TREES

def build_trees(spef, driver_model, sink_cap):
    """(roots, built, sinks): {net: OutPin} of every net not driven through a Buffer, {net: the OutPin or
    Buffer that roots it} of every net, and {pin: sink node}.

    driver_model(cell, pin) -> (drive resistance in ohm, intrinsic delay in s) of a driving pin.
    sink_cap(cell, pin) -> capacitance in F of a sink pin. Values may be floats or sympy numbers.
    """
    # Driving instance of each net
    driven_by = {}
    for net in spef.nets.values():
        instance = net.driver.split(":")[0]
        driven_by[instance] = net
    built, sinks, growing = {}, {}, []

    # One net, and the nets below its buffers
    def grow(net, root):
        # Loop of nets
        if net.name in growing:
            loop = growing[growing.index(net.name):] + [net.name]
            raise net.error(f": buffers close a loop of nets {' -> '.join(loop)}")
        growing.append(net.name)

        # Each node, parent first
        below, order = net.children()
        hubs = {net.driver: root}
        for node in order:
            hub = hubs[node]
            if node in net.caps:
                hub.add_child(treemod.InPin(net.caps[node]))
            if node in net.pins and net.pins[node][0] == "I":
                instance, _, pin = node.rpartition(":")
                cell = net.pins[node][1]
                # A sink whose instance drives another net is a Buffer, and that net starts below it.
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
        growing.pop()

    # Nets with no buffer above them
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

    # Nets that no root reaches
    missing = [name for name in spef.nets if name not in built]
    if missing:
        raise spef.nets[missing[0]].error(" is driven by a buffer that no net reaches")
    return roots, built, sinks


# WRITING

def write_dnet(lines, name, pins, caps, resistors, cap_unit=FF, res_unit=OHM):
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
