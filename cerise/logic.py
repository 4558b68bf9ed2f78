import dataclasses
import itertools
import math
import re
import tomllib
from pathlib import Path

CELLS = Path(__file__).resolve().parent / "cells.toml"
CELL_KEYS = {"output", "function", "three_state", "max_capacitance", "built", "repeater", "repeater_when",
             "added_slews", "left_out", "pins"}
LEFT_OUT_KEYS = {"pin", "arc", "corner", "error"}
PIN_KEYS = {"class", "sink"}
SUPPLIES = ("VDD", "VSS")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")


# FUNCTIONS

class FunctionError(ValueError):
    """A Liberty function that cannot be read."""


def parse(text):
    """A callable f(levels) -> 0 or 1 of the function, and the names it reads.

    Liberty's syntax: ! and ' for not, * & and a space for and, + and | for or, ^ for exclusive or,
    0 and 1, and parentheses.
    """
    tokens = []
    for match in TOKEN.finditer(text):
        name, const, sym = match.groups()
        if name:
            tokens.append(("name", name))
        elif const:
            tokens.append(("const", int(const)))
        elif sym:
            if sym not in "!'*&+|^()":
                raise FunctionError(f"{text!r}: unknown symbol {sym!r}")
            tokens.append(("sym", sym))
    if not tokens:
        raise FunctionError("an empty function")
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else (None, None)

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def primary():
        kind, value = take() if at < len(tokens) else (None, None)
        if kind == "sym" and value == "!":
            inner = primary()
            node = lambda levels: 1 - inner(levels)
        elif kind == "sym" and value == "(":
            node = orexpr()
            if peek() != ("sym", ")"):
                raise FunctionError(f"{text!r}: a parenthesis is not closed")
            take()
        elif kind == "name":
            node = lambda levels, name=value: int(levels[name])
        elif kind == "const":
            node = lambda levels, const=value: const
        else:
            raise FunctionError(f"{text!r}: unexpected {value!r}")
        while peek() == ("sym", "'"):
            take()
            node = lambda levels, inner=node: 1 - inner(levels)
        return node

    def xorexpr():
        node = primary()
        while peek() == ("sym", "^"):
            take()
            right = primary()
            node = lambda levels, a=node, b=right: a(levels) ^ b(levels)
        return node

    def andexpr():
        node = xorexpr()
        while peek() in (("sym", "*"), ("sym", "&")) or peek()[0] in ("name", "const") or peek() in (("sym", "!"), ("sym", "(")):
            if peek()[0] == "sym" and peek()[1] in "*&":
                take()
            right = xorexpr()
            node = lambda levels, a=node, b=right: a(levels) & b(levels)
        return node

    def orexpr():
        node = andexpr()
        while peek() in (("sym", "+"), ("sym", "|")):
            take()
            right = andexpr()
            node = lambda levels, a=node, b=right: a(levels) | b(levels)
        return node

    tree = orexpr()
    if at != len(tokens):
        raise FunctionError(f"{text!r}: unexpected {tokens[at][1]!r}")
    names = sorted({value for kind, value in tokens if kind == "name"})
    return tree, names


def when(levels):
    """Liberty's when string of a full side state, e.g. {'A': 1, 'B': 0} -> 'A&!B'."""
    return "&".join(("" if level else "!") + pin for pin, level in levels.items()) or "1"


# CELLS

@dataclasses.dataclass(frozen=True)
class Arc:
    """One side state of one input pin: the pin, its side state, its sense.

    sense is 'positive_unate' when the output moves with the pin, else 'negative_unate'.
    """

    pin: str
    side: tuple
    sense: str

    @property
    def levels(self):
        return dict(self.side)

    @property
    def when(self):
        return when(self.levels)

    def out_edge(self, in_edge):
        """The output edge ('rise' or 'fall') that the input edge makes."""
        if self.sense == "positive_unate":
            return in_edge
        return "fall" if in_edge == "rise" else "rise"


@dataclasses.dataclass(frozen=True)
class Cell:
    """A cell of cells.toml with its Liberty function and port order."""

    name: str
    ports: tuple
    output: str
    function: str
    three_state: str
    max_capacitance: float
    pins: dict
    built: bool = False
    repeater: str = ""
    repeater_when: dict = dataclasses.field(default_factory=dict)
    added_slews: tuple = ()  # s
    left_out: tuple = ()  # ((pin, sense or timing_type, corner, measured error), ...)

    @property
    def inputs(self):
        """Input pins in port order."""
        return [port for port in self.ports if port in self.pins and self.pins[port]["class"] != "three_state_output"]

    def evaluate(self, levels):
        tree, _ = parse(self.function)
        return tree(levels)

    def three_state_arcs(self):
        """The enable and disable arcs of the three_state pin, one for each group and output edge.

        The three_state expression must be a single pin: the output floats while it is 1. Where
        several side states drive the same level, the first is taken; every cell of the six has one.
        """
        if not self.three_state:
            return []
        if self.three_state not in self.inputs:
            raise FunctionError(f"{self.name}: three_state {self.three_state!r} is not one input pin")
        tree, _ = parse(self.function)
        others = [pin for pin in self.inputs if pin != self.three_state]
        found = {}
        for values in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, values))
            level = tree(dict(side))
            for kind in ("three_state_enable", "three_state_disable"):
                out_edge = ("rise" if level else "fall") if kind == "three_state_enable" else ("fall" if level else "rise")
                found.setdefault((kind, out_edge), ThreeStateArc(kind, self.three_state, side, out_edge))
        return list(found.values())

    def arcs(self):
        """Every (pin, side state) in which the output follows the pin, with its sense.

        For a three-state cell, the enable pin is left out here, and the side states keep the driver on.
        """
        tree, names = parse(self.function)
        found = []
        for pin in self.inputs:
            if pin == self.three_state:
                continue
            others = [other for other in self.inputs if other != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                if self.three_state and side.get(self.three_state, 0) != 0:
                    continue
                low, high = tree(side | {pin: 0}), tree(side | {pin: 1})
                if low != high:
                    found.append(Arc(pin, tuple(side.items()), "positive_unate" if high else "negative_unate"))
        return found


@dataclasses.dataclass(frozen=True)
class ThreeStateArc:
    """An enable or disable arc of a three-state output, in one side state of the other inputs.

    kind is Liberty's timing_type, three_state_enable or three_state_disable. out_edge is Liberty's
    edge of the group: for an enable arc the output's edge from Z to its driven level (rise when it
    drives 1); for a disable arc the edge of the level it leaves (rise for 0 to Z, fall for 1 to Z).
    """

    kind: str
    pin: str
    side: tuple
    out_edge: str

    @property
    def levels(self):
        return dict(self.side)

    @property
    def in_edge(self):
        """The enable pin's edge: the output floats while the pin is 1, so 1 to 0 enables it."""
        return "fall" if self.kind == "three_state_enable" else "rise"

    @property
    def sense(self):
        return "negative_unate" if self.kind == "three_state_enable" else "positive_unate"

    @property
    def driven(self):
        """The output's driven level: its final level when enabled, its starting level when disabled."""
        if self.kind == "three_state_enable":
            return 1 if self.out_edge == "rise" else 0
        return 0 if self.out_edge == "rise" else 1


def tied_arc(cell, pin, levels):
    """(Arc, when) of a pin in a side state {pin: level}: when is the state's when arc where the pin and sense
    have several side states, else "" (the default arc is that state). None where the output does not follow."""
    arc = next((arc for arc in cell.arcs() if arc.pin == pin and arc.levels == dict(levels)), None)
    if arc is None:
        return None
    states = [other for other in cell.arcs() if (other.pin, other.sense) == (arc.pin, arc.sense)]
    return arc, arc.when if len(states) > 1 else ""


def load_cells(path=None, ports=None):
    """{name: Cell} from cells.toml (default: CELLS). ports maps a cell to its netlist port order; without it,
    pins order. With ports, each cell's pins and output must be the netlist's ports but the supplies."""
    path = CELLS if path is None else path
    try:
        data = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise FunctionError(f"cannot read {path}: {error}") from None
    found = {}
    for name, entry in data.items():
        for key in ("output", "function", "pins", "max_capacitance", "built"):
            if key not in entry:
                raise FunctionError(f"{path}: {name} has no {key}")
        unknown = sorted(set(entry) - CELL_KEYS)
        if unknown:
            raise FunctionError(f"{path}: {name} has unknown keys {unknown}")
        for pin, pin_entry in entry["pins"].items():
            strange = sorted(set(pin_entry) - PIN_KEYS)
            if strange:
                raise FunctionError(f"{path}: {name} pin {pin} has unknown keys {strange}")
        if ports is not None:
            _check_ports(path, name, entry, ports)
        _, names = parse(entry["function"])
        order = tuple(ports[name]) if ports and name in ports else tuple(entry["pins"]) + (entry["output"],)
        for pin, pin_entry in entry["pins"].items():
            if pin_entry.get("class") not in ("data", "select", "enable", "three_state_output"):
                raise FunctionError(f"{path}: {name} pin {pin} has class {pin_entry.get('class')!r}")
            unknown = set(pin_entry.get("sink", {})) - set(entry["pins"])
            if unknown:
                raise FunctionError(f"{path}: {name} pin {pin} ties unknown pins {sorted(unknown)}")
        missing = set(names) - set(entry["pins"])
        if missing:
            raise FunctionError(f"{path}: {name}'s function reads {sorted(missing)}, which are not pins")
        limit = entry["max_capacitance"]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit) or limit <= 0:
            raise FunctionError(f"{path}: {name} has max_capacitance {limit!r}; it must be a positive number of pF")
        built = entry["built"]
        if not isinstance(built, bool):
            raise FunctionError(f"{path}: {name} has built {built!r}; it must be true or false")
        repeater, repeater_when = entry.get("repeater", ""), entry.get("repeater_when", {})
        if repeater and repeater not in entry["pins"]:
            raise FunctionError(f"{path}: {name} has repeater {repeater!r}, which is not an input pin")
        if repeater_when and not repeater:
            raise FunctionError(f"{path}: {name} has repeater_when but no repeater")
        for pin, level in repeater_when.items():
            if pin not in entry["pins"] or pin == repeater or level not in (0, 1) or isinstance(level, bool):
                raise FunctionError(f"{path}: {name} has repeater_when {pin} = {level!r}; give another input pin = 0 or 1")
        added = entry.get("added_slews", [])
        if not isinstance(added, list) or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                                  and math.isfinite(value) and value > 0 for value in added):
            raise FunctionError(f"{path}: {name} has added_slews {added!r}; give a list of positive numbers of ps")
        left_out = []
        for item in entry.get("left_out", []):
            if not isinstance(item, dict) or set(item) != LEFT_OUT_KEYS or not all(isinstance(value, str) and value
                                                                                for value in item.values()):
                raise FunctionError(f"{path}: {name} has a left_out entry {item!r}; give pin, arc, corner and error")
            if item["pin"] not in entry["pins"] or not re.search(r"\d", item["error"]):
                raise FunctionError(f"{path}: {name} left_out: pin {item['pin']!r} is no input, or the error has no "
                                    f"measured figure")
            left_out.append((item["pin"], item["arc"], item["corner"], item["error"]))
        found[name] = Cell(name, order, entry["output"], entry["function"], entry.get("three_state", ""),
                           float(limit), entry["pins"], built, repeater, dict(repeater_when),
                           tuple(value * 1e-12 for value in added), tuple(left_out))
        # Only a three-state group can be left out so; an arc of another kind would be passed over unseen.
        kinds = {(arc.pin, arc.kind) for arc in found[name].three_state_arcs()}
        for pin, arc, _, _ in left_out:
            if (pin, arc) not in kinds:
                raise FunctionError(f"{path}: {name} left_out: {pin} {arc} is not a three-state group of the cell")
    return found


def _check_ports(path, name, entry, ports):
    """The cell's pins and output against its ports in the kit's netlist, so that a wrong name fails before any run."""
    if name not in ports:
        raise FunctionError(f"{path}: {name} is no cell of the kit's netlist")
    netlist = ports[name]
    listed = " ".join(netlist)
    for pin in entry["pins"]:
        if pin not in netlist or pin in SUPPLIES:
            raise FunctionError(f"{path}: {name} has pin {pin}, which is no port of the cell in the kit's netlist "
                                f"({listed})")
    if entry["output"] not in netlist or entry["output"] in SUPPLIES:
        raise FunctionError(f"{path}: {name} has output {entry['output']}, which is no port of the cell in the kit's "
                            f"netlist ({listed})")
    for port in netlist:
        if port not in SUPPLIES and port not in entry["pins"] and port != entry["output"]:
            raise FunctionError(f"{path}: {name} lacks the port {port} of the kit's netlist ({listed}); give it as "
                                f"a pin or the output")


def repeater_test(cells, ties):
    """is_repeater(instance, cell, pin): the pin is its cell's repeater arc, with the ties that the arc needs.

    ties: {instance: {pin: 0 or 1}} from the design's Verilog. A cell that cells.toml does not
    hold is never a repeater.
    """
    def is_repeater(instance, cell, pin):
        known = cells.get(cell)
        if known is None or not known.repeater or known.repeater != pin:
            return False
        tied = ties.get(instance, {})
        return all(tied.get(other) == level for other, level in known.repeater_when.items())
    return is_repeater


def built_cells(path=None):
    """The names of the cells that cells.toml marks built, in its order."""
    return tuple(name for name, cell in load_cells(path).items() if cell.built)
