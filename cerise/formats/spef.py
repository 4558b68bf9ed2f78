import collections
import dataclasses
import math
import re
from pathlib import Path

from ..model import tree as treemod
from ..units import CAPACITANCE, FF, OHM, PS, RESISTANCE, TIME


class SpefError(Exception):
    """A SPEF file, or a net of it, that cannot be read as Cerise reads it.

    A net's own fault carries where (file:line) and cause, the text after the net's name.
    """

    def __init__(self, text, where="", cause=""):
        super().__init__(text)
        self.where, self.cause = where, cause


@dataclasses.dataclass(frozen=True)
class Pin:
    """A net's connection: a cell pin (instance, pin, cell) or a design port (instance "", pin the port's name).

    direction is the file's: for a cell pin O or B drives; for a port, I drives and O is a load.
    off marks a three-state output that the design disables: a load, not a driver.
    """

    node: str
    direction: str
    cell: str = ""
    port: bool = False
    off: bool = False

    @property
    def drives(self):
        if self.off:
            return False
        return self.direction == "I" if self.port else self.direction in ("O", "B")

    @property
    def instance(self):
        return "" if self.port else self.node.rpartition(":")[0]

    @property
    def pin(self):
        return self.node if self.port else self.node.rpartition(":")[2]


@dataclasses.dataclass
class Net:
    """One *D_NET: total C (F) as declared, its pins, grounded caps (F) and resistors (a, b, ohm).

    coupling is the coupling capacitance (F) grounded into caps at factor 1, couplings the count
    of coupling capacitors so grounded. source is "file:line" of the *D_NET line; lines holds the
    file:line of each resistor and first holds where each node is first named.
    """

    name: str
    total_c: float
    pins: dict  # node -> Pin
    caps: dict  # node -> F
    resistors: list  # (node, node, ohm)
    source: str = dataclasses.field(default="", compare=False)
    coupling: float = 0.0
    couplings: int = 0
    lines: list = dataclasses.field(default_factory=list, compare=False)
    first: dict = dataclasses.field(default_factory=dict, compare=False)
    walked: tuple = dataclasses.field(default=None, compare=False, repr=False)

    def error(self, text, where=None):
        """A SpefError about this net, naming the file and line (default: the *D_NET line) where they are known."""
        where = self.source if where is None else where
        return SpefError(f"{where}: net {self.name}{text}" if where else f"net {self.name}{text}",
                         where, text.lstrip(": "))

    @property
    def driver(self):
        drivers = [node for node, pin in self.pins.items() if pin.drives]
        if len(drivers) != 1:
            raise self.error(f" has {len(drivers)} drivers{': ' + ', '.join(drivers) if drivers else ''}; one is needed",
                             self.first.get(drivers[1]) if len(drivers) > 1 else None)
        return drivers[0]

    @property
    def sinks(self):
        """Every load: cell input pins and output ports."""
        return [node for node, pin in self.pins.items() if not pin.drives]

    def children(self):
        """{node: [(child, ohm)]} from the driver's node, and the order reached, parents first.

        A breadth-first walk on an explicit queue, kept for the next call: a read net does not
        change. Loops and strays are errors naming the line.
        """
        if self.walked is not None:
            return self.walked
        links = {}
        for index, (a, b, ohms) in enumerate(self.resistors):
            links.setdefault(a, []).append((b, ohms, index))
            links.setdefault(b, []).append((a, ohms, index))
        root = self.driver
        seen, order, below, via = {root}, [root], {}, {root: None}
        queue = collections.deque([root])
        while queue:
            node = queue.popleft()
            below[node] = []
            for other, ohms, index in links.get(node, []):
                if index == via[node]:
                    continue
                if other in seen:
                    raise self.error(f": a resistor loop closes at node {other}", self._line(index))
                seen.add(other)
                via[other] = index
                order.append(other)
                below[node].append((other, ohms))
                queue.append(other)
        stray = sorted((set(links) | set(self.caps) | set(self.pins)) - seen)
        if stray:
            raise self.error(f": node {stray[0]} is joined to the driver by no resistor path", self.first.get(stray[0]))
        self.walked = below, order
        return self.walked

    def _line(self, index):
        return self.lines[index] if index < len(self.lines) else None


@dataclasses.dataclass(frozen=True)
class Refusal:
    """A net that was not read: its name, the file:line that shows the cause, and the cause."""

    net: str
    where: str
    cause: str

    def __str__(self):
        return f"{self.where}: net {self.net} refused: {self.cause}"


@dataclasses.dataclass
class Spef:
    """A read SPEF file: the nets read, in file order; the nets refused; the ports {name: direction}.

    spelled: {name: its SPEF spelling} of each name that the file escapes.
    """

    nets: dict
    refused: list = dataclasses.field(default_factory=list)
    ports: dict = dataclasses.field(default_factory=dict)
    spelled: dict = dataclasses.field(default_factory=dict)

    def spelling(self, name):
        """A name as SPEF writes it, with ':' between instance and pin."""
        return self.spelled.get(name, name)

    def strict(self):
        """This Spef, or the first refusal as a SpefError: for files that must be read whole."""
        if self.refused:
            more = f" ({len(self.refused) - 1} more nets refused)" if len(self.refused) > 1 else ""
            raise SpefError(f"{self.refused[0]}{more}")
        return self


# READING

# The declared total of a *D_NET may differ from the sum of its caps by this share.
TOTAL_TOLERANCE = 1e-3  # share of the sum
# Each unit line's table of unit names; a name is looked up in lower case, and only an ASCII one.
UNITS = {"*T_UNIT": ("t", TIME), "*C_UNIT": ("c", CAPACITANCE), "*R_UNIT": ("r", RESISTANCE)}
# Header keywords: each takes the rest of its line. Sections hold the lines that follow them.
HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER", "*DELIMITER",
          "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"}
SECTIONS = {"*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"}
NET_SECTIONS = ("*CONN", "*CAP", "*RES", "*END")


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
        elif words[0] == "*DESIGN_FLOW":
            flow = re.findall(r'"([^"]*)"', line)
            pin_cap = [value.split()[1:] for value in flow if value.split()[:1] == ["PIN_CAP"]]
            if pin_cap != [["NONE"]]:
                raise SpefError(f"{path}:{number}: *DESIGN_FLOW gives {' '.join(sum(pin_cap, [])) or 'no PIN_CAP'}; "
                                f"Cerise adds each pin's capacitance itself and reads PIN_CAP NONE only")
            seen["*DESIGN_FLOW"] = number
        elif words[0] in ("*D_NET", "*R_NET"):
            break

    # Every unit given, and no pin capacitance in the caps
    for keyword, (key, _) in UNITS.items():
        if key not in units:
            raise SpefError(f"{path}: no {keyword} line")
    if "*DESIGN_FLOW" not in seen:
        raise SpefError(f'{path}: no *DESIGN_FLOW line; give *DESIGN_FLOW "PIN_CAP NONE", '
                        f"since Cerise adds each pin's capacitance itself")
    return {key: units[key] for key in ("t", "c", "r")}, delimiter or ":"


class _Names:
    """Names as the design has them: *NAME_MAP indices replaced, SPEF's escapes removed; each word worked out once.

    spelled maps each name that had an escape to its SPEF spelling, with ':' as delimiter, so that
    a file written back names it as the design does (an escaped identifier, not a bus bit).
    """

    def __init__(self, delimiter):
        self.delimiter, self.map, self.known, self.spelled = delimiter, {}, {}, {}
        mark = re.escape(delimiter)
        # The delimiter splits a node into net or instance and suffix, unless escaped.
        self.split = re.compile(rf"^(.*?)((?<!\\){mark}[^{mark}]*)?$")

    def __call__(self, word, where):
        name = self.known.get(word)
        if name is None:
            name = self.known[word] = self._name(word, where)
        return name

    def _name(self, word, where):
        if self.delimiter == ":" and "\\" not in word and not word.startswith("*"):
            return word
        match = self.split.match(word)
        head, tail = match[1], match[2] or ""
        if head.startswith("*") and head[1:].isdigit():
            if head not in self.map:
                raise SpefError(f"{where}: name {head} is not in the *NAME_MAP")
            head = self.map[head]
        # Cerise names a node net:suffix or instance:pin, whatever the file's delimiter.
        tail = ":" + tail[1:] if tail else ""
        name = re.sub(r"\\(.)", r"\1", head) + tail
        if name != head + tail:
            self.spelled[name] = head + tail
            self.spelled.setdefault(name[:len(name) - len(tail)], head)
        return name


def read(path, only=None, off=()):
    """A Spef from a file, with every net that breaks a rule refused by name, line and cause.

    only: a net name; the file is read whole, but only that net is kept. off: the nodes
    (instance:pin) of three-state outputs that the design disables, read as loads. Errors of
    the file itself (no units, no nets, text outside a net, pin capacitance included) raise
    SpefError naming the file and line.
    """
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
    names = _Names(delimiter)
    off = frozenset(off)

    # Lines, net by net
    found = Spef({})
    starts, net, fault, section, header_section, twice = {}, None, None, None, None, set()

    def close(end_where):
        # A net ends: refused with its first fault, else checked whole.
        nonlocal net, fault
        if fault is None:
            try:
                _close(net)
            except SpefError as error:
                fault = (error.where, error.cause)
        if only is None or net.name == only:
            if fault is None:
                found.nets[net.name] = net
            else:
                found.refused.append(Refusal(net.name, *fault))
        net, fault = None, None

    for number, line in lines:
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"

        # A net's first line
        if words[0] in ("*D_NET", "*R_NET"):
            if net is not None:
                if fault is None:
                    fault = (net.source, f"has no *END before the {words[0]} of line {number}")
                close(where)
            if len(words) != 3:
                raise SpefError(f"{where}: garbled {words[0]} line {line.strip()!r}; give {words[0]} <net> <total C>")
            try:
                name = names(words[1], where)
            except SpefError as error:
                name = words[1]
                fault = (where, _cause(error, where, name))
            net, section = Net(name, 0.0, {}, {}, [], source=where), None
            if name in starts:
                fault = fault or (where, f"is declared again (first at line {starts[name]}); neither is read")
                twice.add(name)
            starts.setdefault(name, number)
            if fault is not None:
                continue
            try:
                if words[0] == "*R_NET":
                    raise SpefError(f"{where}: is a *R_NET, which is not read; give *D_NET")
                net.total_c = _amount(words[2], units["c"], f"{where}: net {name}", "total C")
            except SpefError as error:
                fault = (where, _cause(error, where, name))
            continue

        # Between nets: header lines and sections
        if net is None:
            if words[0] in NET_SECTIONS:
                raise SpefError(f"{where}: {words[0]} outside a *D_NET")
            if words[0] in HEADER:
                header_section = None
            elif words[0] in SECTIONS:
                header_section = words[0]
            elif header_section == "*NAME_MAP" and len(words) == 2 and re.fullmatch(r"\*\d+", words[0]):
                if words[0] in names.map:
                    raise SpefError(f"{where}: *NAME_MAP gives {words[0]} twice")
                names.map[words[0]] = words[1]
            elif header_section == "*PORTS" and len(words) >= 2:
                if words[1] not in ("I", "O", "B"):
                    raise SpefError(f"{where}: port {words[0]} has direction {words[1]}; give I, O or B")
                found.ports[names(words[0], where)] = words[1]
            elif header_section in ("*POWER_NETS", "*GROUND_NETS"):
                pass
            else:
                raise SpefError(f"{where}: cannot read {line.strip()!r} outside a net")
            continue

        # Sections of a net
        if words[0] in NET_SECTIONS and len(words) != 1:
            fault = fault or (where, f"garbled {words[0]} line {line.strip()!r}")
            continue
        if words[0] == "*END":
            close(where)
            continue
        if words[0] in NET_SECTIONS:
            section = words[0]
            continue
        if fault is not None:
            continue
        try:
            _net_line(net, section, words, line, where, units, names, found.ports, off)
        except SpefError as error:
            fault = (where, _cause(error, where, net.name))

    # Whole file
    if net is not None:
        if fault is None:
            fault = (net.source, "has no *END")
        close(f"{path}:{len(lines)}")
    _shared(found, twice)
    found.spelled = names.spelled
    if not found.nets and not found.refused:
        raise SpefError(f"{path}: no *D_NET" if only is None else f"{path}: no net {only}")
    return found


def _shared(found, twice):
    """Refuse both nets of a name declared twice, and every net that lists a pin of another net."""
    for name in twice:
        if name in found.nets:
            net = found.nets.pop(name)
            found.refused.append(Refusal(name, net.source, "is declared again later in the file; neither is read"))
    owner = {}
    for net in found.nets.values():
        for node in net.pins:
            owner.setdefault(node, []).append(net)
    for node, nets in owner.items():
        if len(nets) < 2:
            continue
        for net in nets:
            if net.name in found.nets:
                others = ", ".join(other.name for other in nets if other is not net)
                found.nets.pop(net.name)
                found.refused.append(Refusal(net.name, net.first.get(node, net.source),
                                             f"pin {node} is also a pin of net {others}"))


def _cause(error, where, name):
    """The cause of a SpefError without its 'file:line: net NAME' head."""
    text = str(error)
    for head in (f"{where}: net {name}: ", f"{where}: net {name} ", f"{where}: "):
        if text.startswith(head):
            return text[len(head):]
    return text


def _net_line(net, section, words, line, where, units, names, ports, off):
    """One line of a net's *CONN, *CAP or *RES section."""
    # Internal nodes with coordinates
    if section == "*CONN" and words[0] == "*N":
        if len(words) < 2:
            raise SpefError(f"{where}: garbled *CONN line {line.strip()!r}")
        _known(net, names(words[1], where), where)
    # Connections
    elif section == "*CONN" and words[0] in ("*I", "*P"):
        if len(words) < 3 or words[-1] == "*D":
            raise SpefError(f"{where}: garbled *CONN line {line.strip()!r}")
        node = names(words[1], where)
        if words[2] not in ("I", "O", "B"):
            raise SpefError(f"{where}: pin {node} has direction {words[2]}; give I, O or B")
        if node in net.pins:
            raise SpefError(f"{where}: pin {node} is given twice")
        if words[0] == "*P":
            if ports and node in ports and ports[node] != words[2]:
                raise SpefError(f"{where}: port {node} is {words[2]} here and {ports[node]} in *PORTS")
            if words[2] == "B":
                raise SpefError(f"{where}: port {node} is bidirectional; Cerise cannot tell whether it drives")
            net.pins[node] = Pin(node, words[2], port=True)
            net.first.setdefault(node, where)
        else:
            if "*D" not in words:
                raise SpefError(f"{where}: pin {node} names no cell (*D)")
            net.pins[node] = Pin(node, words[2], names(words[words.index("*D") + 1], where), off=node in off)
            net.first.setdefault(node, where)
    # Grounded capacitors
    elif section == "*CAP" and len(words) == 3:
        node = _known(net, names(words[1], where), where)
        net.caps[node] = net.caps.get(node, 0.0) + _amount(words[2], units["c"], where, f"cap {words[0]}")
    # Coupling capacitors, grounded at factor 1 on this net's node
    elif section == "*CAP" and len(words) == 4:
        farads = _amount(words[3], units["c"], where, f"coupling cap {words[0]}")
        ends = [names(word, where) for word in words[1:3]]
        ours = [node for node in ends if _belongs(net, node)]
        if len(ours) == 2:
            raise SpefError(f"{where}: coupling cap {words[0]} joins two nodes of this net, {ends[0]} and {ends[1]}")
        if not ours:
            raise SpefError(f"{where}: coupling cap {words[0]} joins no node of this net ({ends[0]}, {ends[1]})")
        if farads > 0:
            net.caps[ours[0]] = net.caps.get(ours[0], 0.0) + farads
            net.coupling += farads
            net.couplings += 1
    # Resistors
    elif section == "*RES" and len(words) == 4:
        a, b = _known(net, names(words[1], where), where), _known(net, names(words[2], where), where)
        if a == b:
            raise SpefError(f"{where}: resistor {words[0]} joins node {a} to itself")
        net.resistors.append((a, b, _amount(words[3], units["r"], where, f"resistor {words[0]}")))
        net.lines.append(where)
    else:
        raise SpefError(f"{where}: cannot read {line.strip()!r}")


def _close(net):
    """The checks of a whole net: one driver, a tree of resistors, and its declared total."""
    net.children()
    total = sum(net.caps.values())
    if abs(net.total_c - total) > TOTAL_TOLERANCE * total:
        raise net.error(f": declared total C {net.total_c:.6g} F differs from its caps' sum {total:.6g} F "
                        f"by more than {TOTAL_TOLERANCE:.1%}")


def _belongs(net, node):
    if node in net.pins:
        return True
    head, _, tail = node.rpartition(":")
    return head == net.name and tail.isdigit()


def _known(net, node, where):
    if _belongs(net, node):
        net.first.setdefault(node, where)
        return node
    raise SpefError(f"{where}: unknown node {node}")


# TREES

LOOP_SHOWN = 10  # repeaters named in a loop's cause; a longer loop gives its count

@dataclasses.dataclass
class Forest:
    """The nets of a Spef as trees.

    roots: {net: the OutPin, or a Buffer with no net above it, of each tree};
    built: {net: the OutPin or Buffer that roots the net}; sinks: {pin: InPin or Buffer};
    refused: Refusals of nets that break a rule here (a loop of repeaters);
    unmodelled: {net: cells of its pins that Cerise has not measured}, not built;
    notes: {net: [what the net's figures rest on]}.
    """

    roots: dict
    built: dict
    sinks: dict
    refused: list
    unmodelled: dict
    notes: dict


def build_trees(spef, driver_model, sink_cap, is_repeater, modelled=None):
    """The nets of spef as trees of the five node kinds, with no recursion.

    driver_model(driver, input pin) -> (drive resistance in ohm, intrinsic delay in s) of a driving
    Pin; input pin is the repeater's for a Buffer and None for a net's driver.
    sink_cap(cell, pin) -> capacitance in F of a sink pin. Values may be floats or sympy numbers.
    is_repeater(instance, cell, pin): whether the pin is a repeater arc's input. Only a repeater
    that drives a net of the file makes a Buffer; any other input pin ends its net as an InPin.
    modelled(pin): whether Cerise has measured what a cell pin needs, its cell's driver model
    or the pin's capacitance (default: every pin). A net with any other cell pin is listed in
    unmodelled with that pin's cell and not built: no pin is given a zero capacitance.
    An input port drives its net as an ideal source; an output port is a load of no capacitance.
    """
    forest = Forest({}, {}, {}, [], {}, {})
    nets = spef.nets

    # Pins of unmeasured cells
    for name, net in nets.items():
        cells = sorted({pin.cell for pin in net.pins.values() if not pin.port and modelled is not None
                        and not modelled(pin)})
        if cells:
            forest.unmodelled[name] = cells

    # Net driven by each instance output, and the repeater that drives each net
    driven = {}
    for name, net in nets.items():
        pin = net.pins[net.driver]
        if not pin.port:
            driven[pin.instance] = driven.get(pin.instance, []) + [name]
    above = {}  # net -> (net above, repeater's input node)
    for name, net in nets.items():
        for node in net.sinks:
            pin = net.pins[node]
            if pin.port or not is_repeater(pin.instance, pin.cell, pin.pin):
                continue
            for below in driven.get(pin.instance, []):
                above[below] = (name, node)

    # Loops of repeaters
    looped, state, done = set(), {}, object()
    for start in nets:
        path, at, walk = [], start, object()
        while at in above and at not in state:
            state[at] = walk
            path.append(at)
            at = above[at][0]
        if at in above and state.get(at) is walk:
            loop = path[path.index(at):]
            instances = [nets[above[name][0]].pins[above[name][1]].instance for name in reversed(loop)]
            shown = " -> ".join(instances[:LOOP_SHOWN]) + (f" -> ... ({len(instances)} repeaters)"
                                                          if len(instances) > LOOP_SHOWN else "")
            for name in loop:
                forest.refused.append(Refusal(name, nets[name].source, f"repeaters close a loop: {shown}"))
                looped.add(name)
        for name in path:
            state[name] = done
    usable = [name for name in nets if name not in looped and name not in forest.unmodelled]

    # A Buffer for each repeater between two usable nets
    buffers = {}
    for below, (name, node) in above.items():
        if below not in usable:
            continue
        pin = nets[name].pins[node]
        driver = nets[below].pins[nets[below].driver]
        resistance, delay = driver_model(driver, pin.pin)
        buffers[node] = treemod.Buffer(sink_cap(pin.cell, pin.pin), resistance, delay, name=pin.instance)
        forest.built[below] = buffers[node]

    # Each usable net, parents first, on the order of its own walk
    for name in usable:
        net = nets[name]
        notes = forest.notes.setdefault(name, [])
        driver = net.pins[net.driver]
        if name in forest.built:
            root = forest.built[name]
        elif driver.port:
            root = treemod.OutPin(0.0, 0.0, name=driver.node)
            notes.append(f"driven by input port {driver.node}, an ideal source")
        else:
            resistance, delay = driver_model(driver, None)
            root = treemod.OutPin(resistance, delay, name=driver.node)
        forest.built[name] = root
        below, order = net.children()
        hubs = {net.driver: root.set_sink(treemod.Wire(0, 0, name=net.driver))}
        for node in order:
            hub = hubs[node]
            if node in net.caps:
                hub.add_child(treemod.InPin(net.caps[node]))
            pin = net.pins.get(node)
            if pin is not None and not pin.drives:
                if node in buffers:
                    forest.sinks[node] = hub.add_child(buffers[node])
                elif pin.port:
                    forest.sinks[node] = hub.add_child(treemod.InPin(0.0, name=node))
                    notes.append(f"output port {node}: a load with no pin capacitance")
                else:
                    forest.sinks[node] = hub.add_child(treemod.InPin(sink_cap(pin.cell, pin.pin), name=node))
            for child, ohms in below[node]:
                hubs[child] = hub.add_child(treemod.Wire(ohms, 0, name=child))
        if net.couplings:
            notes.append(f"coupling grounded at factor 1: {net.couplings} capacitors, {net.coupling / FF:.6g} fF")

    # Trees: roots with no net above
    forest.roots = {name: node for name, node in forest.built.items() if node.parent is None}
    return forest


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


def header(design, comment, pin_cap="NONE"):
    """The SPEF header lines, units 1 PS, 1 FF, 1 OHM; comment is a // line that says what made the file.

    pin_cap is the file's PIN_CAP: INPUT_ONLY where each net's figures hold its sink pins.
    """
    return [f"// {comment}", '*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "0"', '*VENDOR "Cerise"',
            '*PROGRAM "cerise"', '*VERSION "0.1"', f'*DESIGN_FLOW "PIN_CAP {pin_cap}"', "*DIVIDER /", "*DELIMITER :",
            "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]


def write_rnet(lines, name, driver, cell, pi, loads, cap_unit=FF, res_unit=OHM, time_unit=PS):
    """Append one *R_NET to lines: the pi (C2 near, R1, C1 far) and *RC <sink> <wire Elmore> of each load.

    pi: (C_near F, R ohm, C_far F); loads: {sink node: s}. The pi holds the sink pins' capacitance.
    Names are written as given: spell them as the file that they came from did.
    """
    near, resistance, far = pi
    lines.append(f"*R_NET {name} {(near + far) / cap_unit:.6g}")
    lines.append(f"*DRIVER {driver}")
    lines.append(f"*CELL {cell}")
    lines.append(f"*C2_R1_C1 {near / cap_unit:.6g} {resistance / res_unit:.6g} {far / cap_unit:.6g}")
    lines.append("*LOADS")
    for sink, elmore in loads.items():
        lines.append(f"*RC {sink} {elmore / time_unit:.6g}")
    lines.append("*END")
    lines.append("")
