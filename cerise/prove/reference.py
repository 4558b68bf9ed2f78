import dataclasses
import math
import re

from .. import characterise, logic, reduce
from ..formats import spef, verilog
from ..spice import measure, pool
from ..units import PS

# The design's switching input; the case's Verilog ties every other input of the path.
INPUT = "in"
EDGES = ("rise", "fall")
# Crossings of a driving point, shares of the swing: every 5 % from 5 to 95 %, and the tails on each side.
LEVELS = (0.01, 0.02) + tuple(round(0.05 * step, 2) for step in range(1, 20)) + (0.98, 0.99)
# Crossings of a sink pin, shares of the swing: its 50 %, then its slew thresholds.
SINK_LEVELS = (0.5, 0.2, 0.8)
# A sink pin's charge over the swing is read characterise.CHARGE_WINDOW after its own 50 % crossing, as in the pin
# capacitance deck; a delay line of that length behind a buffer of the pin's voltage marks the time, so that the
# run still stops at its last measure. Read where the pin itself had settled (99.9 %), short_b's a221oi_1 B1
# drew 3.42 to 3.66 fF by the input slew against a slew-free 3.60 fF in the pin capacitance deck: the sink
# cell's Miller charge was still to come, or had come.
# The charge nodes hold a charge of 1 pC as 1 V; the leak of 1 Gohm loses 1e-5 of it in 10 ns. A charge node
# starts at its pin's current at rest times the leak, so each is read against its own value at t0, before the
# input moves, and the current at rest of the pin's first state leaves the charge. Nodes of 1 fF behind 1 Tohm
# had left tree_a's operating point unsolved (gmin stepping failed).
CHARGE_SCALE = 1e-12  # F
CHARGE_LEAK = 1e9  # ohm
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TIES = {0: "vss", 1: "vdd"}
RESERVED = ("0", "gnd", "vdd", "vss", "tin")
# Stop time: t0, the input ramp twice over, then for each net (stages add up through repeaters) 20 times its
# total R x C and STAGE for the cell that drives it. The slowest case, long_c at ss_125, makes its last crossing
# 1.9 ns after t0 at an 18.6 ps slew and 0.2 ns past the ramp's end at 2.5 ns; autostop ends a run there.
WIRE_SPANS = 20
STAGE = 5e-9  # s


class PlanError(Exception):
    """A case that cannot be played back at transistor level, or a run that cannot be read against its plan."""


# PLAN

@dataclasses.dataclass(frozen=True)
class Sink:
    """A sink pin of a net: instance:pin as the SPEF names it, its deck node, net, cell and edge, and the names
    of its 50, 20 and 80 % crossings."""

    node: str
    deck_node: str
    net: str
    cell: str
    edge: str
    figures: tuple


@dataclasses.dataclass(frozen=True)
class DrivingPoint:
    """A cell output that drives a net (the driver's or a repeater's): instance:pin, its deck node, net, cell and
    edge, and the names of its crossings at each of LEVELS."""

    node: str
    deck_node: str
    net: str
    cell: str
    edge: str
    figures: tuple


@dataclasses.dataclass
class Plan:
    """What a reference deck of a case measures, and where.

    sinks: {instance:pin: Sink}; points: {instance:pin: DrivingPoint}; loaded: the output ports that carry
    output_load (F), the load that the pin capacitances are measured with; nodes: {design node: deck node} of
    every SPEF node and Verilog net; stop: the transient's stop time (s).
    """

    case: str
    corner: str
    vdd: float
    in_edge: str
    slew: float
    sinks: dict
    points: dict
    output_load: float
    loaded: tuple
    nodes: dict
    stop: float
    charges: dict = dataclasses.field(default_factory=dict)
    tin: str = "tin"

    @property
    def figures(self):
        """Every figure that the run must print."""
        return (self.tin, *(name for sink in self.sinks.values() for name in sink.figures),
                *(name for point in self.points.values() for name in point.figures),
                *dict.fromkeys(name for names in self.charges.values() for name in names))


# NAMES

class _Names:
    """Legal, unique ngspice names: lower case letters, digits and _, starting with a letter; none given twice."""

    def __init__(self, reserved=()):
        self.used = set(reserved)

    def __call__(self, name, prefix=""):
        base = prefix + re.sub(r"[^a-z0-9_]", "_", name.lower())
        if not base[:1].isalpha():
            base = "n_" + base
        found, count = base, 1
        while found in self.used:
            count += 1
            found = f"{base}_{count}"
        self.used.add(found)
        return found


def _percent(level):
    return f"{round(level * 100):02d}"


def _level(level):
    return f"{{{level:g}*vdd}}"


# CHECKS OF THE CASE

def _link(case, read, netlist, cells):
    """PlanError unless every instance is a known cell wired on every port, and the SPEF and Verilog agree."""
    # Instances and their ports
    for instance, (cell_name, pins) in netlist.instances.items():
        cell = cells.get(cell_name)
        if cell is None:
            raise PlanError(f"case {case}: instance {instance} is of cell {cell_name}, which cells.toml does not hold")
        if not set(SUPPLIES) <= set(cell.ports):
            raise PlanError(f"case {case}: cell {cell_name} has ports {' '.join(cell.ports)} without VDD and VSS; "
                            f"load the cells in the kit's port order (kit.netlist_ports)")
        for port in cell.ports:
            if port not in SUPPLIES and pins.get(port) is None:
                raise PlanError(f"case {case}: instance {instance} ({cell_name}) has no connection on pin {port}")
        strange = sorted(set(pins) - set(cell.ports))
        if strange:
            raise PlanError(f"case {case}: instance {instance} ({cell_name}) connects pin {strange[0]}, which the "
                            f"cell does not have")

    # Ports
    if netlist.ports.get(INPUT) != "I":
        raise PlanError(f"case {case}: the Verilog has no input port {INPUT}")
    used = {value for _, pins in netlist.instances.values() for value in pins.values() if isinstance(value, str)}
    for port, direction in netlist.ports.items():
        if port != INPUT and direction != "O" and port in used:
            raise PlanError(f"case {case}: port {port} would float: the reference drives input port {INPUT} only")

    # SPEF pins against the Verilog
    for name, net in read.nets.items():
        for node, pin in net.pins.items():
            if pin.port:
                if netlist.ports.get(node) != ("I" if pin.direction == "I" else "O"):
                    raise PlanError(f"case {case}: SPEF net {name} names port {node}, which the Verilog does not "
                                    f"declare so")
                continue
            if pin.instance not in netlist.instances:
                raise PlanError(f"case {case}: SPEF net {name} names pin {node}, whose instance the Verilog "
                                f"does not have")
            cell_name, pins = netlist.instances[pin.instance]
            if cell_name != pin.cell:
                raise PlanError(f"case {case}: instance {pin.instance} is a {pin.cell} in the SPEF and a {cell_name} "
                                f"in the Verilog")
            if pins.get(pin.pin) != name:
                raise PlanError(f"case {case}: pin {node} is on net {name} in the SPEF and on {pins.get(pin.pin)!r} "
                                f"in the Verilog")
    for instance, (_, pins) in netlist.instances.items():
        for port, value in pins.items():
            if isinstance(value, str) and value in read.nets and f"{instance}:{port}" not in read.nets[value].pins:
                raise PlanError(f"case {case}: the Verilog puts {instance}:{port} on net {value}, whose SPEF net "
                                f"does not list it")


def _arc(case, instance, cell, pin, tied):
    """The arc of cell from pin whose side state is the instance's ties."""
    side = {other: tied[other] for other in cell.inputs if other != pin and other in tied}
    found = [arc for arc in cell.arcs() if arc.pin == pin and arc.levels == side]
    if len(found) != 1:
        wanted = ", ".join(arc.when for arc in cell.arcs() if arc.pin == pin) or "none"
        raise PlanError(f"case {case}: instance {instance} ({cell.name}): no arc from {pin} matches its ties "
                        f"({logic.when(side) if side else 'none'}); the arcs from {pin} need {wanted}")
    return found[0]


def edges(case, read, netlist, cells, in_edge):
    """{net: edge} of every SPEF net, and {net: the Arc of the cell that drives it}.

    The driver takes the arc from its input on port in, in the side state of its ties; a repeater takes its
    own arc from its repeater pin, which needs the ties of repeater_when. PlanError names the case and
    instance of a net whose edge cannot be found.
    """
    ties = netlist.ties()
    is_repeater = logic.repeater_test(cells, ties)
    found, arcs = {INPUT: in_edge}, {}
    waiting = list(read.nets)
    while waiting:
        left = []
        for name in waiting:
            net = read.nets[name]
            driver = net.pins[net.driver]
            if driver.port:
                raise PlanError(f"case {case}: net {name} is driven by port {driver.node}; the reference drives "
                                f"port {INPUT} into a cell's pin")
            cell_name, pins = netlist.instances[driver.instance]
            cell = cells[cell_name]
            inputs = [pin for pin in cell.inputs if pins.get(pin) == INPUT or pins.get(pin) in read.nets]
            if len(inputs) != 1:
                raise PlanError(f"case {case}: instance {driver.instance} ({cell_name}) drives net {name} and has "
                                f"{len(inputs)} inputs on port {INPUT} or on a net of the SPEF; one is needed")
            (pin,) = inputs
            source = pins[pin]
            if source not in found:
                left.append(name)
                continue
            if source != INPUT and not is_repeater(driver.instance, cell_name, pin):
                raise PlanError(f"case {case}: instance {driver.instance} ({cell_name}) passes net {source} to net "
                                f"{name} from pin {pin}, which is not its repeater arc in the Verilog's ties")
            arcs[name] = _arc(case, driver.instance, cell, pin, ties.get(driver.instance, {}))
            found[name] = arcs[name].out_edge(found[source])
        if len(left) == len(waiting):
            raise PlanError(f"case {case}: nets {', '.join(left)} wait on each other through their drivers "
                            f"(a loop of repeaters)")
        waiting = left
    return {name: found[name] for name in read.nets}, arcs


# DECK

def stop_time(read, slew):
    """The transient's stop time (s) of a case at an input slew (s)."""
    ramp = measure.ramp_time(slew)
    nets = sum(WIRE_SPANS * sum(ohms for _, _, ohms in net.resistors) * sum(net.caps.values()) + STAGE
               for net in read.nets.values())
    return characterise.T0 + 2 * ramp + nets


def reference_job(kit, corner, cells, spef_path, verilog_path, in_edge, slew, name=""):
    """(pool.Job, Plan) of one ngspice run of a whole case at transistor level.

    Every instance of the Verilog is the kit's subcircuit, tied as the Verilog ties it; every SPEF net's
    resistors and grounded capacitors are elements; port in is driven by a straight ramp whose 20-80 % time
    is slew (s), edge in_edge. cells: logic.load_cells in the kit's port order.
    """
    # Case
    if in_edge not in EDGES:
        raise PlanError(f"input edge {in_edge!r} is not one of {', '.join(EDGES)}")
    if not (isinstance(slew, (int, float)) and math.isfinite(slew) and slew > 0):
        raise PlanError(f"input slew {slew!r} is not a positive number of s")
    try:
        netlist = verilog.read(verilog_path)
    except verilog.VerilogError as error:
        raise PlanError(str(error)) from None
    case = name or netlist.module
    try:
        read = spef.read(spef_path, off=reduce.three_state_off(netlist, cells)).strict()
    except spef.SpefError as error:
        raise PlanError(f"case {case}: {error}") from None
    _link(case, read, netlist, cells)
    net_edges, _ = edges(case, read, netlist, cells, in_edge)

    # Nodes: SPEF nodes, then the Verilog's other nets
    nodes, names = {}, _Names(RESERVED)
    for net in read.nets.values():
        for node in dict.fromkeys([*net.pins, *net.caps, *(end for a, b, _ in net.resistors for end in (a, b))]):
            nodes[node] = names(node)
    for _, pins in netlist.instances.values():
        for value in pins.values():
            if isinstance(value, str) and value not in read.nets and value not in nodes:
                nodes[value] = names(value)
    if INPUT not in nodes:
        raise PlanError(f"case {case}: port {INPUT} drives no pin")
    # Charge senses: each cell pin on a net meets it through a 0 V source, the driver's into the net and each
    # sink's from it, whose current a charge node integrates
    pin_nodes, sensed, senses = {}, {}, []
    for net in read.nets.values():
        for node in [net.driver, *net.sinks]:
            if net.pins[node].port:
                continue
            pin_nodes[node] = names(node, "p_")
            name = pin_nodes[node][2:]
            sensed[node] = f"q_{name}"
            source, sink = (pin_nodes[node], nodes[node]) if node == net.driver else (nodes[node], pin_nodes[node])
            senses += [f"vq_{name} {source} {sink} 0", f"bq_{name} 0 q_{name} i=i(vq_{name})",
                       f"cq_{name} q_{name} 0 {CHARGE_SCALE:g}", f"rq_{name} q_{name} 0 {CHARGE_LEAK:g}"]
    baselines = {node: f"qb_{charge[2:]}" for node, charge in sensed.items()}

    # Instances
    instances, instance_names = [], _Names()
    for instance, (cell_name, pins) in netlist.instances.items():
        cell, ports = cells[cell_name], []
        for port in cell.ports:
            value = pins.get(port)
            if port in SUPPLIES:
                ports.append(SUPPLIES[port])
            elif value in TIES and not isinstance(value, str):
                ports.append(TIES[value])
            elif value in read.nets:
                ports.append(pin_nodes[f"{instance}:{port}"])
            else:
                ports.append(nodes[value])
        instances.append(f"{instance_names(instance, 'x')} {' '.join(ports)} {cell_name}")

    # Wires
    wires, resistors, capacitors = [], 0, 0
    for net_name, net in read.nets.items():
        wires.append(f"* net {net_name}")
        for a, b, ohms in net.resistors:
            resistors += 1
            wires.append(f"rw{resistors} {nodes[a]} {nodes[b]} {ohms!r}")
        for node, farads in net.caps.items():
            capacitors += 1
            wires.append(f"cw{capacitors} {nodes[node]} 0 {farads!r}")

    # Output ports: the load that the pin capacitances are measured with
    loaded = [port for port, direction in netlist.ports.items() if direction == "O" and port in nodes]
    loads = [f"cload_{nodes[port]} {nodes[port]} 0 {{cl}}" for port in loaded]

    # Sinks and driving points
    sinks, points, charges = {}, {}, {}
    measures = [f".meas tran {baselines[node]} find v({charge}) at={{t0}}" for node, charge in sensed.items()]
    for net_name, net in read.nets.items():
        edge = net_edges[net_name]
        driver = net.pins[net.driver]
        deck_node = nodes[net.driver]
        figures = tuple(f"w{_percent(level)}_{deck_node}" for level in LEVELS)
        points[net.driver] = DrivingPoint(net.driver, deck_node, net_name, driver.cell, edge, figures)
        measures += [f".meas tran {figure} when v({deck_node})={_level(level)} {edge}=1"
                     for figure, level in zip(figures, LEVELS)]
        for node in net.sinks:
            pin = net.pins[node]
            if pin.port:
                continue
            figures = tuple(f"t{_percent(level)}_{nodes[node]}" for level in SINK_LEVELS)
            sinks[node] = Sink(node, nodes[node], net_name, pin.cell, edge, figures)
            measures += [f".meas tran {figure} when v({nodes[node]})={_level(level)} {edge}=1"
                         for figure, level in zip(figures, SINK_LEVELS)]
            # Charges: the pin's to its own 50 % and a window after it, the driver's then
            late = f"dl_{nodes[node]}"
            senses += [f"ed_{nodes[node]} {late}_in 0 {nodes[node]} 0 1",
                       f"td_{nodes[node]} {late}_in 0 {late} 0 z0=50 td={{window}}", f"rd_{nodes[node]} {late} 0 50"]
            names_ = (f"qh_{nodes[node]}", f"qs_{nodes[node]}", f"qd_{nodes[node]}", baselines[node],
                      baselines[net.driver])
            charges[node] = names_
            measures += [f".meas tran {names_[0]} find v({sensed[node]}) when v({nodes[node]})={_level(0.5)} {edge}=1",
                         f".meas tran {names_[1]} find v({sensed[node]}) when v({late})={_level(0.5)} {edge}=1",
                         f".meas tran {names_[2]} find v({sensed[net.driver]}) when v({late})={_level(0.5)} "
                         f"{edge}=1"]

    # Deck
    ramp = measure.ramp_time(slew)
    stop = stop_time(read, slew)
    plan = Plan(case, corner.name, corner.vdd, in_edge, slew, sinks, points, characterise.LIGHTEST, tuple(loaded),
                nodes, stop, charges)
    # The ramp goes in with all 17 digits (repr), so that the input ends exactly slew / 0.6 after t0.
    deck = pool.fill(pool.template("net"), CASE=case, CORNER=corner.name, IN_EDGE=in_edge, SLEW=f"{slew / PS:.6g}",
                     MODELS=kit.model_lines(corner), NETLIST=kit.cell_spice, TEMP=f"{corner.temp:g}",
                     VDD=f"{corner.vdd:g}", RAMP=repr(ramp), T0=f"{characterise.T0:.6g}",
                     LOAD=f"{characterise.LIGHTEST:.6g}", RELTOL=f"{characterise.RELTOL:g}", IN_NODE=nodes[INPUT],
                     V0="0" if in_edge == "rise" else "{vdd}", V1="{vdd}" if in_edge == "rise" else "0",
                     INSTANCES="\n".join(instances), WIRES="\n".join(wires), SENSES="\n".join(senses),
                     LOADS="\n".join(loads), MEASURES="\n".join(measures), TSTEP=f"{characterise.MAX_STEP:.6g}",
                     WINDOW=f"{characterise.CHARGE_WINDOW:.6g}", TSTOP=f"{stop:.6g}", TMAX=f"{characterise.MAX_STEP:.6g}")
    job = pool.Job(deck, needs=plan.figures, name=f"{case} {corner.name} {in_edge} {slew:.3g}")
    return job, plan


# READING A RUN

@dataclasses.dataclass
class Playback:
    """A run of a case read against its plan.

    delays: {sink: t50 from the input's 50 % (s)}; slews: {sink: 20-80 % time (s)};
    waveforms: {driving point: [(t from the input's 50 % (s), V)]}, its crossings in time order;
    charges: {sink: (charge to its own 50 %, charge over the swing) (C)}; net_charges: {net: the charge its
    driver delivers over the swing (C)}; each with the sign of its edge taken off.
    """

    delays: dict
    slews: dict
    waveforms: dict
    charges: dict = dataclasses.field(default_factory=dict)
    net_charges: dict = dataclasses.field(default_factory=dict)


def read_run(plan, figures):
    """The Playback of a run's figures (the pool's {"head": ...}).

    A missing figure, or a driving point's crossings out of time order, raises PlanError.
    """
    head = figures.get("head") if isinstance(figures, dict) else None
    if not isinstance(head, dict):
        raise PlanError(f"case {plan.case} at {plan.corner}: the run gives no figures")

    def figure(name, what):
        value = head.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlanError(f"case {plan.case} at {plan.corner}, {plan.in_edge} {plan.slew / PS:.6g} ps: the run has "
                            f"no figure {name} ({what})")
        return value

    tin = figure(plan.tin, f"port {INPUT} at 50 %")
    delays, slews, waveforms = {}, {}, {}
    for node, sink in plan.sinks.items():
        t50, t20, t80 = (figure(name, f"sink {node}") for name in sink.figures)
        delays[node] = measure.cross_delay(tin, t50)
        slews[node] = measure.slew(t20, t80)
    for node, point in plan.points.items():
        pairs = [(figure(name, f"driving point {node}"), level) for name, level in zip(point.figures, LEVELS)]
        if point.edge == "fall":
            pairs.reverse()
        times = [time for time, _ in pairs]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise PlanError(f"case {plan.case} at {plan.corner}: the crossings of driving point {node} are out of "
                            f"order for a {point.edge} edge")
        waveforms[node] = [(time - tin, level * plan.vdd) for time, level in pairs]
    charges, net_charges, latest = {}, {}, {}
    for node, (half, settled, driven, own, source) in plan.charges.items():
        sink = plan.sinks[node]
        sign = 1 if sink.edge == "rise" else -1
        base = figure(own, f"charge of sink {node} at t0")
        charges[node] = tuple(sign * (figure(name, f"charge of sink {node}") - base) * CHARGE_SCALE
                              for name in (half, settled))
        if min(charges[node]) <= 0:
            raise PlanError(f"case {plan.case} at {plan.corner}: sink {node} draws no charge on its {sink.edge} edge")
        # A net's charge is its driver's a window after its last sink's 50 %; each sink's reading must be there.
        crossing = figure(sink.figures[0], f"sink {node} at 50 %")
        delivered = sign * (figure(driven, f"charge into net {sink.net}")
                            - figure(source, f"charge into net {sink.net} at t0")) * CHARGE_SCALE
        if sink.net not in latest or crossing > latest[sink.net]:
            latest[sink.net], net_charges[sink.net] = crossing, delivered
    for net, charge in net_charges.items():
        if charge <= 0:
            raise PlanError(f"case {plan.case} at {plan.corner}: the driver of net {net} delivers no charge")
    return Playback(delays, slews, waveforms, charges, net_charges)
