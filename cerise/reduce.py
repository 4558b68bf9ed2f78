import csv
import dataclasses
from pathlib import Path

from . import cases as casesmod, drivers, logic
from .formats import spef, verilog
from .model import math as mathmod, tree
from .units import FF, PS

COLUMNS = ["case", "class", "corner", "net", "sink", "cell", "edge", "wire_elmore_ps", "stage_elmore_ps", "note"]
FILE_COLUMNS = ["corner", "net", "sink", "cell", "edge", "driver_arc", "wire_elmore_ps", "stage_elmore_ps",
                "fastest_arc", "stage_elmore_fastest_ps", "coupling_grounded_ff", "note"]
# wire_c_ff: the net's wire capacitance with its coupling grounded, without pin capacitances.
NET_COLUMNS = ["corner", "net", "status", "driver", "sinks", "wire_c_ff", "coupling_grounded_ff", "couplings", "note"]
EDGES = ("rise", "fall")


class ReduceError(Exception):
    """A reduction that cannot start: a missing driver file, or an output that would overwrite a case's."""


def driver_arc(cell, pin):
    """(pin, sense) of the arc that a case's driver uses: its side state keeps the output following the pin."""
    side = casesmod.driver_side(cell, pin)
    arc = next(arc for arc in cell.arcs() if arc.pin == pin and arc.levels == side)
    return pin, arc.sense


# TREES OF ONE EDGE

@dataclasses.dataclass
class Edge:
    """The trees of a read SPEF at one net edge, and the driver arc each net's root took, or why it has none."""

    forest: spef.Forest
    arcs: dict  # net -> "pin sense" of its driver's arc, or ""
    missing: dict  # net -> the reason that its stage Elmore is empty


def trees(read, edge, files, cells, ties, choose):
    """Build read's trees at an edge: `rise` is a rising net.

    choose(net, driver) -> (pin, sense) of the arc that drives net, given the driver file; a
    repeater takes its own arc from its repeater pin. Cells with no driver file are unmodelled.
    """
    arcs, missing, owner = {}, {}, {}
    for name, net in read.nets.items():
        owner[net.driver] = name

    def model(driver, in_pin):
        name = owner[driver.node]
        file = files[driver.cell]
        try:
            if in_pin is None:
                pin, sense = choose(name, file)
            else:
                pin, sense = in_pin, _repeater_sense(file, in_pin, edge)
            arcs[name] = f"{pin} {sense}"
            return file.model(pin, sense, edge)
        except drivers.FitError as error:
            missing[name] = f"no driver model of {driver.cell} at {file.corner}: {error}"
            return 0.0, 0.0

    def cap(cell, pin):
        return files[cell].cap(pin, edge)

    def modelled(pin):
        file = files.get(pin.cell)
        return file is not None and (pin.drives or pin.pin in file.pins)

    forest = spef.build_trees(read, model, cap, logic.repeater_test(cells, ties), modelled)
    return Edge(forest, arcs, missing)


def _repeater_sense(file, pin, edge):
    senses = sorted({sense for related, sense, arc_edge, *_ in file.arcs if related == pin and arc_edge == edge})
    if len(senses) != 1:
        raise drivers.FitError(f"{file.path}: a repeater needs one arc from {pin} for output {edge}; it has {len(senses)}")
    return senses[0]


def sink_figures(read, built):
    """{sink pin: (net, stage s, wire s)} of every net of a Forest, Buffers named by their input pin."""
    numbers, found = mathmod.FloatMath(), {}
    pin_of = {id(node): pin for pin, node in built.forest.sinks.items()}
    net_of = {pin: name for name, net in read.nets.items() for pin in net.sinks}
    for root in built.forest.roots.values():
        for sink, (stage, wire) in tree.analyse(root, numbers).items():
            pin = pin_of[id(sink)]
            found[pin] = (net_of[pin], stage, wire)
    return found


# CASES

def elmore_rows(recipe, spef_path, corner, files, cells):
    """The table rows of one case at one corner. An edge is the net's: `rise` is a rising net.

    The case's Verilog, beside its SPEF, gives the ties.
    """
    netlist = verilog.read(Path(spef_path).with_suffix(".v"))
    ties = netlist.ties()
    read = spef.read(spef_path, off=three_state_off(netlist, cells)).strict()
    driver_cell, driver_pin = recipe["driver"]
    arc = driver_arc(cells[driver_cell], driver_pin)
    rows = []
    for edge in EDGES:
        built = trees(read, edge, files, cells, ties, lambda name, file: arc)
        if built.forest.refused or built.forest.unmodelled:
            problem = built.forest.refused[0] if built.forest.refused else next(iter(built.forest.unmodelled.items()))
            raise spef.SpefError(f"{spef_path}: case {recipe['name']} cannot be reduced: {problem}")
        for name, (net, stage, wire) in sink_figures(read, built).items():
            missing = built.missing.get(net, "")
            note = missing.split(":", 1)[0] if missing else ""
            rows.append([recipe["name"], recipe["class"], corner, net, name, read.nets[net].pins[name].cell, edge,
                         f"{wire / PS:.6g}", "" if missing else f"{stage / PS:.6g}", note])
    return rows


def characterise_ports(cell_spice=None):
    """The port order of the kit's cells, from its netlist."""
    from . import kit as kitmod
    return kitmod.netlist_ports(Path(cell_spice) if cell_spice else kitmod.kit().cell_spice)


def driver_files(drivers_dir, corner, cells):
    """{cell: Driver} of a corner; every cell of cells.toml must have its file."""
    files = {path.stem: drivers.Driver(path) for path in sorted(Path(drivers_dir, corner).glob("*.toml"))}
    lacking = sorted(set(cells) - set(files))
    if lacking:
        raise drivers.FitError(f"no driver file of {lacking[0]} at {corner} in {drivers_dir}; run `cerise characterise` first")
    return files


def _write(path, columns, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        writer.writerows(rows)


def reduce_all(recipes_path, cases_dir, drivers_dir, corners, out_dir, cell_spice):
    """Write out_dir/<corner>/<case>.elmore.csv for every case and corner. Returns the files written."""
    from . import kit as kitmod
    # Every corner known before anything is written
    for corner in corners:
        kitmod.corner(corner)
    cells = logic.load_cells(ports=characterise_ports(cell_spice))
    written = []
    for corner in corners:
        files = driver_files(drivers_dir, corner, cells)
        folder = Path(out_dir) / corner
        folder.mkdir(parents=True, exist_ok=True)
        for recipe in casesmod.read_recipes(recipes_path):
            rows = elmore_rows(recipe, Path(cases_dir) / f"{recipe['name']}.spef", corner, files, cells)
            path = folder / f"{recipe['name']}.elmore.csv"
            _write(path, COLUMNS, rows)
            written.append(path)
    return written


# FILES FROM AN EXTRACTOR

def arc_bounds(file, edge, load, tied=()):
    """((pin, sense) of the slowest arc, (pin, sense) of the fastest) for an output edge at a load (F).

    A routed design does not say which input switches, so a net's driver is bounded by the
    largest and the least d0 + Rd C over its arcs at the reference slew. An arc from a pin that
    the design ties (tied: pin names) cannot switch and takes no part. Of equal ones the first
    in the driver file is taken.
    """
    values = []
    for pin, sense, arc_edge, *_ in file.arcs:
        if arc_edge != edge or pin in tied:
            continue
        resistance, delay = file.model(pin, sense, edge)
        values.append((delay + resistance * load, (pin, sense)))
    if not values:
        raise drivers.FitError(f"{file.path}: no arc for output {edge} from an input that is not tied")
    slowest = fastest = values[0]
    for value in values[1:]:
        if value[0] > slowest[0]:
            slowest = value
        if value[0] < fastest[0]:
            fastest = value
    return slowest[1], fastest[1]


def net_loads(read, files, edge):
    """{net: F} of wire and grounded coupling C plus its sinks' capacitances at the edge; output ports add none.

    A net with a pin that has no driver file or no capacitance in it is left out.
    """
    loads = {}
    for name, net in read.nets.items():
        pins = [pin for pin in net.pins.values() if not pin.drives and not pin.port]
        if any(pin.cell not in files for pin in net.pins.values() if not pin.port):
            continue
        if any(pin.pin not in files[pin.cell].pins for pin in pins):
            continue
        loads[name] = sum(net.caps.values()) + sum(files[pin.cell].cap(pin.pin, edge) for pin in pins)
    return loads


def three_state_off(netlist, cells):
    """The nodes instance:output of three-state outputs that the netlist disables with a tie."""
    found = set()
    for instance, (cell, pins) in netlist.instances.items():
        known = cells.get(cell)
        if known is not None and known.three_state and pins.get(known.three_state) == 1:
            found.add(f"{instance}:{known.output}")
    return found


@dataclasses.dataclass
class FileResult:
    """The reduction of one SPEF file at one corner: per-sink rows, per-net rows, and counts."""

    rows: list
    nets: list
    read: int
    refused: list
    unmodelled: dict


def reduce_file(spef_path, corner, files, cells, netlist=None, only=None):
    """Every net of a SPEF file that can be reduced, at one corner, with the refused and unmodelled nets listed.

    netlist: the design's Verilog as read, for its ties; without it no pin is tied, so a repeater
    arc that needs a tie (ebufn_2's A) repeats nowhere and a three-state output always drives.
    """
    ties = netlist.ties() if netlist else {}
    read = spef.read(spef_path, only=only, off=three_state_off(netlist, cells) if netlist else ())
    rows, notes = [], {}
    refused = list(read.refused)
    unmodelled = {}
    numbers = mathmod.FloatMath()
    for edge in EDGES:
        loads = net_loads(read, files, edge)
        bounds = {}

        def choose(name, file, edge=edge):
            tied = ties.get(read.nets[name].pins[read.nets[name].driver].instance, {})
            bounds[name] = arc_bounds(file, edge, loads[name], tied)
            return bounds[name][0]

        built = trees(read, edge, files, cells, ties, choose)
        forest = built.forest
        unmodelled = forest.unmodelled
        if edge == EDGES[0]:
            refused += forest.refused
            notes = {name: list(found) for name, found in forest.notes.items()}
        for name, (net_name, stage, wire) in sink_figures(read, built).items():
            net = read.nets[net_name]
            missing = built.missing.get(net_name, "")
            pin = net.pins[name]
            arc = built.arcs.get(net_name) or ("input port" if net.pins[net.driver].port else "")
            fastest, fast_stage = "", ""
            if not missing:
                fastest, fast_stage = arc, f"{stage / PS:.6g}"
                if net_name in bounds:
                    root = forest.built[net_name]
                    pin_name, sense = bounds[net_name][1]
                    resistance, delay = files[net.pins[net.driver].cell].model(pin_name, sense, edge)
                    fastest = f"{pin_name} {sense}"
                    fast_stage = f"{(delay + numbers.multiply(resistance, root.downstream_cap) + wire) / PS:.6g}"
            rows.append([corner, net_name, name, "port" if pin.port else pin.cell, edge, arc,
                         f"{wire / PS:.6g}", "" if missing else f"{stage / PS:.6g}", fastest, fast_stage,
                         f"{net.coupling / FF:.6g}", "; ".join(forest.notes.get(net_name, []) + ([missing] if missing else []))])
    # Per net
    looped = {refusal.net: refusal for refusal in refused}
    net_rows = {}
    for name, net in read.nets.items():
        driver = net.pins[net.driver]
        status = "refused" if name in looped else "unmodelled" if name in unmodelled else "reduced"
        if status == "refused":
            note = looped[name].cause
        elif status == "unmodelled":
            note = f"pins of cells that Cerise has not measured: {', '.join(unmodelled[name])}"
        else:
            note = "; ".join(notes.get(name, []))
        net_rows[name] = [corner, name, status, driver.node, len(net.sinks), f"{sum(net.caps.values()) / FF:.6g}",
                          f"{net.coupling / FF:.6g}", net.couplings, note]
    for refusal in read.refused:
        net_rows[refusal.net] = [corner, refusal.net, "refused", "", "", "", "", "", f"{refusal.where}: {refusal.cause}"]
    return FileResult(rows, list(net_rows.values()), len(read.nets), refused, dict(unmodelled))


def reduce_spef_file(spef_path, corners, drivers_dir, out_dir, verilog_path=None, only=None, say=print):
    """cerise reduce --spef: <out>/<corner>/<stem>.elmore.csv and <stem>.nets.csv. Returns the exit code.

    Every corner is reduced before any table is written. 1 when a net was refused; unmodelled
    nets are listed and counted, and do not fail.
    """
    from . import kit as kitmod
    for corner in corners:
        kitmod.corner(corner)
    cells = logic.load_cells(ports=characterise_ports())
    netlist = verilog.read(verilog_path) if verilog_path else None
    stem = Path(spef_path).stem
    results = {corner: reduce_file(spef_path, corner, driver_files(drivers_dir, corner, cells), cells, netlist, only)
               for corner in corners}
    code = 0
    for corner, result in results.items():
        folder = Path(out_dir) / corner
        folder.mkdir(parents=True, exist_ok=True)
        _write(folder / f"{stem}.elmore.csv", FILE_COLUMNS, result.rows)
        _write(folder / f"{stem}.nets.csv", NET_COLUMNS, result.nets)
        say(f"{corner} {spef_path}: {result.read} nets read, {len(result.refused)} refused, "
            f"{len(result.unmodelled)} unmodelled; tables {corner}/{stem}.elmore.csv and {stem}.nets.csv")
        for refusal in result.refused:
            say(f"refused: {refusal}")
        for name, cells_of in result.unmodelled.items():
            say(f"unmodelled: net {name}: pins of {', '.join(cells_of)}, which Cerise has not measured")
        if result.refused:
            code = 1
    if netlist is None:
        say("no --verilog: no pin is taken as tied, so sg13g2_ebufn_2's A repeats nowhere and its Z always drives")
    return code
