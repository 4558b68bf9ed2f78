import dataclasses
import math
import random
import tomllib
from pathlib import Path

from . import logic, tech as techmod
from .formats import spef

CLASSES = ("short", "long", "tree", "repeated")
SEGMENT_UM = 10.0  # um
# Cell pins are on Metal1; a wire on another layer reaches them through the via stack between.
PIN_LAYER = "Metal1"
# The repeater of the class repeated, unless a recipe names another; cells.toml gives its arc.
REPEATER = "sg13g2_buf_8"


class CaseError(Exception):
    """A recipe that cannot be built."""


@dataclasses.dataclass
class NetBuild:
    """One net as it is built: name, pins [(pin, direction, cell)], caps {node: F}, resistors [(a, b, ohm)]."""

    name: str
    pins: list = dataclasses.field(default_factory=list)
    caps: dict = dataclasses.field(default_factory=dict)
    resistors: list = dataclasses.field(default_factory=list)
    count: int = 0

    def node(self):
        self.count += 1
        return f"{self.name}:{self.count}"

    def wire(self, tech, start, layer, length_um, end=None):
        """A wire of length_um from node start on layer, in segments of at most 10 um. Returns its end node.

        Each segment is a pi: its R between its ends, half its C at each end.
        """
        pieces = max(1, math.ceil(length_um / SEGMENT_UM - 1e-9))
        ohms, farads = tech.wire(layer, length_um)
        node = start
        for piece in range(pieces):
            after = end if (end and piece == pieces - 1) else self.node()
            self.resistors.append((node, after, ohms / pieces))
            for where in (node, after):
                self.caps[where] = self.caps.get(where, 0.0) + farads / pieces / 2
            node = after
        return node

    def via(self, tech, start, lower, upper, end=None):
        """The via stack between two routing layers, as one resistor. Returns its end node (start if none)."""
        cuts = via_stack(tech, lower, upper)
        if not cuts:
            return start
        after = end or self.node()
        self.resistors.append((start, after, sum(tech.via_r(cut) for cut in cuts)))
        return after


def via_stack(tech, lower, upper):
    """The cut layers between two routing layers, in the LEF's order."""
    names = list(tech.layers)
    try:
        a, b = sorted((names.index(lower), names.index(upper)))
    except ValueError as error:
        raise CaseError(f"{tech.path}: no layer {str(error).split()[0]}") from None
    return [name for name in names[a:b] if tech.layers[name].kind == "CUT"]


def driver_side(cell, pin):
    """The side state that makes the output follow a driver's pin with the driver on."""
    wanted = dict(cell.pins[pin].get("sink", {}))
    arcs = [arc for arc in cell.arcs() if arc.pin == pin]
    if not arcs:
        raise CaseError(f"{cell.name} has no arc from {pin}")
    return next((arc.levels for arc in arcs if arc.levels == wanted), arcs[0].levels)


def _draw(rng, bounds, what):
    low, high = bounds
    if not 0 <= low <= high:
        raise CaseError(f"{what} must be [low, high] with 0 <= low <= high")
    return rng.uniform(low, high)


def build(recipe, tech, cells):
    """(nets, instances) of a recipe. instances: [(name, cell, {pin: net or 0 or 1})].

    The recipe's seed draws the fanout, lengths, taps and branch layers, so a recipe always builds the same case.
    """
    # Class and seed
    kind = recipe.get("class")
    if kind not in CLASSES:
        raise CaseError(f"case {recipe.get('name')}: class {kind!r} is not one of {', '.join(CLASSES)}")
    rng = random.Random(recipe["seed"])

    # Driver and sinks
    driver_cell, driver_pin = recipe["driver"]
    if driver_cell not in cells:
        raise CaseError(f"case {recipe['name']}: unknown driver cell {driver_cell}")
    driver = cells[driver_cell]
    layers = recipe["layers"]
    sink_pool = recipe["sinks"]
    for key in ("fanout", "branch_um") if kind in ("tree", "repeated") else ():
        if key not in recipe:
            raise CaseError(f"case {recipe['name']}: a {kind} case needs {key}")
    fanout = 1 if kind in ("short", "long") else int(rng.randint(*recipe["fanout"]))
    if kind == "tree" and not 2 <= fanout <= 8:
        raise CaseError(f"case {recipe['name']}: a tree has fanout 2 to 8")
    sinks = [sink_pool[k % len(sink_pool)] for k in range(fanout)]
    for cell, pin in sinks:
        if cell not in cells or pin not in cells[cell].pins:
            raise CaseError(f"case {recipe['name']}: unknown sink {cell} {pin}")

    # Driver instance and first net
    instances = [("drv", driver, {pin: level for pin, level in driver_side(driver, driver_pin).items()} | {driver_pin: "in", driver.output: "n0"})]
    first = NetBuild("n0")
    first.pins.append((f"drv:{driver.output}", "O", driver.name))
    nets = [first]

    # Sink instances, tied to their sink states
    def add_sink(net, start, layer, index, cell_name, pin, length_um):
        cell = cells[cell_name]
        name = f"s{index}"
        end = f"{name}:{pin}"
        reach(net, start, layer, length_um, end)
        ties = dict(cell.pins[pin].get("sink", {}))
        if pin == cell.output:
            # A three-state output tied off is a load on the net, and the cell has no output of its own.
            if not cell.three_state or ties.get(cell.three_state) != 1:
                raise CaseError(f"case {recipe['name']}: sink {cell_name} {pin} is an output that its sink state "
                                f"does not disable")
            net.pins.append((end, "O", cell.name))
            instances.append((name, cell, ties | {pin: net.name}))
            return
        net.pins.append((end, "I", cell.name))
        instances.append((name, cell, ties | {pin: net.name, cell.output: f"out{index}"}))

    def reach(net, start, layer, length_um, end):
        """A wire on layer from start, then down to the pin named end on Metal1."""
        if layer == PIN_LAYER:
            net.wire(tech, start, layer, length_um, end=end)
        else:
            net.via(tech, net.wire(tech, start, layer, length_um), PIN_LAYER, layer, end=end)

    # Up from the driver's pin
    layer = layers[0]
    start = first.via(tech, f"drv:{driver.output}", PIN_LAYER, layer)

    # Short or long: one sink
    if kind in ("short", "long"):
        length = _draw(rng, recipe["length_um"], "length_um")
        if kind == "short" and length >= 50:
            raise CaseError(f"case {recipe['name']}: a short net is under 50 um")
        if kind == "long" and not (1000 <= length <= 2000 and layer in ("Metal1", "Metal2")):
            raise CaseError(f"case {recipe['name']}: a long net is 1-2 mm of Metal1 or Metal2")
        add_sink(first, start, layer, 0, *sinks[0], length)

    # Tree: branches off a trunk
    elif kind == "tree":
        trunk = _draw(rng, recipe["length_um"], "length_um")
        taps = sorted(rng.uniform(0.1, 1.0) * trunk for _ in range(fanout))
        node, done = start, 0.0
        for index, (tap, (cell, pin)) in enumerate(zip(taps, sinks)):
            if tap - done > 1e-6:
                node = first.wire(tech, node, layer, tap - done)
                done = tap
            branch_layer = rng.choice(layers[1:] or layers)
            branch_start = first.via(tech, node, layer, branch_layer)
            add_sink(first, branch_start, branch_layer, index, cell, pin, _draw(rng, recipe["branch_um"], "branch_um"))

    # Repeated: a repeater, then branches off a second trunk
    else:
        cell_name = recipe.get("repeater", REPEATER)
        if cell_name not in cells or not cells[cell_name].repeater:
            raise CaseError(f"case {recipe['name']}: {cell_name} has no repeater arc in cells.toml")
        repeater = cells[cell_name]
        in_pin, out_pin = repeater.repeater, repeater.output
        length = _draw(rng, recipe["length_um"], "length_um")
        end = f"rep:{in_pin}"
        reach(first, start, layer, length, end)
        first.pins.append((end, "I", repeater.name))

        # Second net, from the repeater, tied as its repeater arc needs
        second = NetBuild("n1")
        second.pins.append((f"rep:{out_pin}", "O", repeater.name))
        nets.append(second)
        instances.append(("rep", repeater, dict(repeater.repeater_when) | {in_pin: "n0", out_pin: "n1"}))
        layer2 = layers[-1]
        start2 = second.via(tech, f"rep:{out_pin}", PIN_LAYER, layer2)
        trunk = _draw(rng, recipe["length_um2"], "length_um2")
        node, done = start2, 0.0
        taps = sorted(rng.uniform(0.2, 1.0) * trunk for _ in range(fanout))
        for index, (tap, (cell, pin)) in enumerate(zip(taps, sinks)):
            if tap - done > 1e-6:
                node = second.wire(tech, node, layer2, tap - done)
                done = tap
            add_sink(second, node, layer2, index, cell, pin, _draw(rng, recipe["branch_um"], "branch_um"))
    return nets, instances


# FILES

def spef_text(name, nets, comment):
    lines = spef.header(name, comment)
    for net in nets:
        spef.write_dnet(lines, net.name, net.pins, net.caps, net.resistors)
    return "\n".join(lines)


def _value(value):
    """A net name, or a tie to 1'b0 or 1'b1."""
    return value if isinstance(value, str) else ("1'b1" if value else "1'b0")


def verilog_text(name, instances, comment):
    nets = sorted({value for _, _, pins in instances for value in pins.values() if isinstance(value, str)})
    outputs = [value for value in nets if value.startswith("out")]
    wires = [value for value in nets if value != "in" and value not in outputs]
    lines = [f"// {comment}", f"module {name} (in, {', '.join(outputs)});", "  input in;"]
    lines += [f"  output {value};" for value in outputs]
    lines += [f"  wire {value};" for value in wires]
    for instance, cell, pins in instances:
        ports = ", ".join(f".{pin}({_value(value)})" for pin, value in sorted(pins.items(), key=lambda item: cell.ports.index(item[0])))
        lines.append(f"  {cell.name} {instance} ({ports});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def read_recipes(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: cannot be read: {error}") from None
    recipes = data.get("case", [])
    if not recipes:
        raise CaseError(f"{path}: no [[case]]")
    names = [recipe.get("name") for recipe in recipes]
    if len(set(names)) != len(names) or not all(names):
        raise CaseError(f"{path}: every case needs a name of its own")
    return recipes


def drivers_of(netlist, cells):
    """[(instance, cell, switching input pin, {tied pin: level})] of every instance that drives a wire of
    the netlist: a case's driver and its repeaters. Its one input that is neither tied nor a power pin switches.
    """
    found = []
    for instance, (name, pins) in netlist.instances.items():
        cell = cells.get(name)
        if cell is None:
            raise CaseError(f"{netlist.module}: instance {instance} is of {name}, which cells.toml does not hold")
        out = pins.get(cell.output)
        if not isinstance(out, str) or out in netlist.ports:
            continue
        # A three-state output tied off drives nothing: the net sees it as a load.
        if cell.three_state and pins.get(cell.three_state) == 1 and not isinstance(pins.get(cell.three_state), str):
            continue
        moving = [pin for pin in cell.inputs if isinstance(pins.get(pin), str)]
        if len(moving) != 1:
            raise CaseError(f"{netlist.module}: driver {instance} ({name}) has {len(moving)} inputs that are not tied; "
                            f"a case's driver switches one")
        ties = {pin: pins[pin] for pin in cell.inputs if pin != moving[0]}
        if any(level not in (0, 1) for level in ties.values()):
            raise CaseError(f"{netlist.module}: driver {instance} ({name}) leaves an input open")
        found.append((instance, name, moving[0], ties))
    return found


def tied_states(recipes_path, cases_dir, cells):
    """{cell: [(pin, ((side pin, level), ...))]}: the side state of every case driver and repeater, in case order.

    Each is tabled in full and fitted as a driver, whatever its delay (Design review, R23).
    """
    from .formats import verilog
    found = {}
    for recipe in read_recipes(recipes_path):
        netlist = verilog.read(Path(cases_dir) / f"{recipe['name']}.v")
        for _, name, pin, ties in drivers_of(netlist, cells):
            state = (pin, tuple(sorted(ties.items())))
            if state not in found.setdefault(name, []):
                found[name].append(state)
    return found


def generate(recipes_path, out_dir, tech_lef, cell_spice):
    """Write <case>.spef and <case>.v for every recipe. Returns the case names. No fit reads a case."""
    from .kit import netlist_ports
    tech = techmod.read_lef(tech_lef)
    cells = logic.load_cells(ports=netlist_ports(Path(cell_spice)))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for recipe in read_recipes(recipes_path):
        nets, instances = build(recipe, tech, cells)
        comment = (f"Generated by `cerise cases` from tests/cases/recipes.toml, case {recipe['name']} "
                   f"(class {recipe['class']}, seed {recipe['seed']}); do not edit.")
        (out_dir / f"{recipe['name']}.spef").write_text(spef_text(recipe["name"], nets, comment))
        (out_dir / f"{recipe['name']}.v").write_text(verilog_text(recipe["name"], instances, comment))
        written.append(recipe["name"])
    return written
