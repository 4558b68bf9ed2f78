import dataclasses

import numpy as np

from . import logic
from .spice import measure, pool
from .units import PF, PS

# GRID

EDGES = ("rise", "fall")
# The kit's slew range, 18.6 ps to 2.5074 ns, with its second point (96.6 ps, the reference slew) on the grid;
# spaced about 1.45 apart, so that every interval is short where delay bends.
SLEWS = tuple(x * PS for x in (18.6, 40.0, 66.0, 96.6, 140.0, 200.0, 290.0, 420.0, 600.0, 850.0, 1200.0,
                               1750.0, 2507.4))  # s
# Shares of the way from 1 fF to the cell's max_capacitance, denser at the light end,
# where delay bends most under slow input slews.
LOAD_SHARES = (0.004, 0.01, 0.02, 0.04, 0.07, 0.11, 0.17, 0.25, 0.36, 0.5, 0.67, 0.85, 1.0)
LIGHTEST = 1e-15  # F
REFERENCE_SLEW = 96.6e-12  # s; the kit's second index point


def loads_for(cell):
    """The load axis in F of a cell: 1 fF, then shares of the way to its max_capacitance."""
    top = cell.max_capacitance * PF
    return (LIGHTEST,) + tuple(LIGHTEST + share * (top - LIGHTEST) for share in LOAD_SHARES)


def sample_points(slews, loads):
    """The four grid corners and the reference point, as (slew index, load index)."""
    middle = len(loads) // 2
    reference = int(np.argmin([abs(slew - REFERENCE_SLEW) for slew in slews]))
    return [(0, 0), (0, len(loads) - 1), (len(slews) - 1, 0), (len(slews) - 1, len(loads) - 1), (reference, middle)]


# DECKS

# A fast output edge behind a slow input needs reltol 1e-6 (Method, Decks).
RELTOL = 1e-6
MAX_STEP = 10e-12  # s; the .tran step is also at most slew / 20
PIN_CAP_SLEW = 50e-12  # s
T0 = 10e-12  # s; the input ramp's start


def node(pin):
    return pin.lower()


def _sides(levels, drive):
    return "\n".join(f"vside_{node(pin)} {node(pin)} 0 {{{'vdd' if level else '0'}}}"
                     for pin, level in levels.items() if pin != drive)


def _common(kit, corner, cell, reltol):
    return dict(MODELS=kit.model_lines(corner), NETLIST=kit.cell_spice, TEMP=f"{corner.temp:g}", VDD=f"{corner.vdd:g}",
                CELL=cell.name, PORTS=" ".join(node(port) for port in cell.ports), RELTOL=f"{reltol:g}")


def delay_job(kit, corner, cell, arc, in_edge, slew, loads, reltol=RELTOL, max_step=MAX_STEP):
    """One ngspice run: the arc at one input slew (s), looping over loads (F).

    reltol is ngspice's relative tolerance; the .tran step is at most slew / 20 and at most max_step (s).
    """
    out_edge = arc.out_edge(in_edge)
    ramp = measure.ramp_time(slew)
    tmax = min(slew / 20, max_step)
    ceiling = T0 + 2 * ramp + 40e-9
    # The ramp goes in with all 17 digits (repr), so that the input ends exactly slew / 0.6 after t0.
    deck = pool.fill(pool.template("delay_slew"), **_common(kit, corner, cell, reltol),
                     PIN=arc.pin, OUT=cell.output, IN_EDGE=in_edge, OUT_EDGE=out_edge,
                     RAMP=repr(ramp), T0=f"{T0:.6g}", LOAD0=f"{loads[0]:.6g}",
                     SIDES=_sides(arc.levels, arc.pin), PIN_NODE=node(arc.pin), OUT_NODE=node(cell.output),
                     V0="0" if in_edge == "rise" else "{vdd}", V1="{vdd}" if in_edge == "rise" else "0",
                     LOADS=" ".join(f"{load:.6g}" for load in loads),
                     TSTEP=f"{tmax:.6g}", TSTOP=f"{ceiling:.6g}", TMAX=f"{tmax:.6g}")
    return pool.Job(deck, needs=("tin", "tin20", "tin80", "t50", "t20", "t80"), points=tuple(f"{load:.6g}" for load in loads),
                    name=f"{cell.name} {arc.pin} {arc.when} {in_edge} {slew:.3g}")


def pin_cap_job(kit, corner, cell, pin, load, slew=PIN_CAP_SLEW, reltol=RELTOL):
    """One ngspice run: charge over swing of one pin in its sink state, rising then falling.

    slew is the 20-80 % time (s) of both edges; reltol is ngspice's relative tolerance.
    """
    sides = dict(cell.pins[pin].get("sink", {}))
    ramp = measure.ramp_time(slew)
    t1 = T0 + ramp + 3e-9
    tend = t1 + ramp + 3e-9
    tmax = slew / 20
    load_line = "" if pin == cell.output else f"cload {node(cell.output)} 0 {load:.6g}"
    deck = pool.fill(pool.template("pin_cap"), **_common(kit, corner, cell, reltol), PIN=pin, PIN_NODE=node(pin),
                     RAMP=repr(ramp), T0=f"{T0:.6g}", T1=f"{t1:.6g}", TEND=f"{tend:.6g}",
                     SIDES=_sides(sides, pin), LOAD_LINE=load_line, TSTEP=f"{tmax:.6g}", TMAX=f"{tmax:.6g}")
    return pool.Job(deck, needs=("qrise", "qfall"), name=f"{cell.name} {pin} pin_cap")


# TABLES

class Miss(Exception):
    """A measured figure of a cell that misses its bound; the message gives the figure.

    The cell is left out of the corner's library and listed on signoff/pending with it; a miss of one
    arc leaves that arc out (CellResult.left_out).
    """


class InputError(Miss):
    """An input edge whose 20-80 % time is not the table's slew."""


def check_input(point, slew_s, tolerance=1e-3):
    """Raise InputError unless the input's 20-80 % time, as ngspice saw it, is slew_s within tolerance (relative)."""
    seen = measure.slew(point["tin20"], point["tin80"])
    if abs(seen - slew_s) > tolerance * slew_s:
        raise InputError(f"the input's 20-80 % time is {seen * 1e12:.4g} ps, not the table's {slew_s * 1e12:.4g} ps")
    return seen


def tables(figures, slews):
    """(delay, transition) arrays in s, slews x loads, from the runs of one arc and input edge, one run a slew."""
    delay, transition = [], []
    for run, slew_s in zip(figures, slews, strict=True):
        for point in run["points"]:
            check_input(point, slew_s)
        delay.append([measure.cross_delay(point["tin"], point["t50"]) for point in run["points"]])
        transition.append([measure.slew(point["t20"], point["t80"]) for point in run["points"]])
    return np.array(delay), np.array(transition)


# SIDE STATES

BAND = 0.05  # of the slowest state's delay


def select_states(samples, band=BAND):
    """(slowest state, states to table in full) from {state: delays in s at the sample points}.

    The slowest state has the largest mean delay. A state is tabled in full when, at any
    sample point, its delay is at least (1 - band) times the slowest state's delay there.
    """
    if not samples:
        raise ValueError("no side state to choose from")
    lengths = {len(values) for values in samples.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise ValueError("every state needs the same, non-zero number of sample points")
    for state, values in samples.items():
        if not all(np.isfinite(values)):
            raise ValueError(f"state {state} has a delay that is no number")
    slowest = max(samples, key=lambda state: (float(np.mean(samples[state])), str(state)))
    top = np.asarray(samples[slowest], float)
    tabled = [state for state in samples
              if state == slowest or np.any(np.asarray(samples[state], float) >= (1 - band) * top)]
    return slowest, tabled


def slowest_of(tabled):
    """(delay, transition) of the default arc: at each point, the largest delay and the largest transition of the tabled states.

    Each is taken on its own: the transition of the slowest-delay state alone jumps where two
    states trade places, and a table of it misses between its points (Method, Side states).
    """
    delays = np.array([delay for delay, _ in tabled])
    transitions = np.array([transition for _, transition in tabled])
    return delays.max(axis=0), transitions.max(axis=0)


# RESULTS

@dataclasses.dataclass
class TimingGroup:
    """One Liberty timing group: related pin, sense, when, and tables by output edge (s)."""

    related: str
    sense: str
    when: str
    delay: dict
    transition: dict


@dataclasses.dataclass
class CellResult:
    """The characterised cell: its grid (s, F), timing groups, pin capacitances (F), and arcs left out.

    left_out: [(related pin, sense, measured error)] of each arc whose tables missed.
    """

    cell: logic.Cell
    slews: tuple
    loads: tuple
    groups: list
    caps: dict
    notes: list
    left_out: list = dataclasses.field(default_factory=list)


# CHARACTERISATION

def characterise_cell(run, kit, corner, cell, slews=SLEWS, loads=None):
    """Characterise one cell at one corner. run(jobs) -> figures, in order (a Pool's run)."""
    loads = tuple(loads or loads_for(cell))
    points = sample_points(slews, loads)

    # Side states by pin and sense
    by_group = {}
    for arc in cell.arcs():
        by_group.setdefault((arc.pin, arc.sense), []).append(arc)

    groups, notes, left_out = [], [], []
    for (pin, sense), arcs in by_group.items():

        # Sample states, choose those to table
        tabled_by_edge = {}
        for in_edge in EDGES:
            if len(arcs) == 1:
                tabled_by_edge[in_edge] = arcs
                continue
            jobs = []
            for arc in arcs:
                for slew_at in sorted({s for s, _ in points}):
                    chosen = tuple(loads[l] for s, l in points if s == slew_at)
                    jobs.append((arc, delay_job(kit, corner, cell, arc, in_edge, slews[slew_at], chosen)))
            figures = run([job for _, job in jobs])
            samples = {arc: [] for arc in arcs}
            for (arc, _), result in zip(jobs, figures):
                for point in result["points"]:
                    samples[arc].append(measure.cross_delay(point["tin"], point["t50"]))
            slowest, tabled = select_states(samples)
            tabled_by_edge[in_edge] = tabled
            notes.append(f"{pin} {sense} input {in_edge}: {len(arcs)} side states sampled, {len(tabled)} tabled, "
                         f"slowest {slowest.when}")

        # Full tables, both input edges
        # A state tabled for one input edge is tabled for the other too, so that its when arc holds both
        # output edges: constants that select the state disable the default arc in OpenSTA.
        wanted = sorted({(arc, in_edge) for tabled in tabled_by_edge.values() for arc in tabled for in_edge in EDGES},
                        key=lambda pair: (pair[0].when, pair[1]))
        figures = run([delay_job(kit, corner, cell, arc, in_edge, slew, loads) for arc, in_edge in wanted for slew in slews])
        full, missed = {}, []
        for count, (arc, in_edge) in enumerate(wanted):
            try:
                full[arc, in_edge] = tables(figures[count * len(slews):(count + 1) * len(slews)], slews)
            except InputError as error:
                missed.append(f"when {arc.when} input {in_edge}: {error}")

        # Missed arc left out
        # A missed state leaves its whole arc out: a timing group keeps both edges or is not written.
        if missed:
            left_out.append((pin, sense, "; ".join(missed)))
            continue

        # Default arc
        delay, transition = {}, {}
        for in_edge, tabled in tabled_by_edge.items():
            out_edge = arcs[0].out_edge(in_edge)
            delay[out_edge], transition[out_edge] = slowest_of([full[arc, in_edge] for arc in tabled])
        groups.append(TimingGroup(pin, sense, "", delay, transition))

        # When arcs
        if len(arcs) > 1:
            for arc in sorted({arc for arc, _ in full}, key=lambda arc: arc.when):
                groups.append(TimingGroup(pin, sense, arc.when,
                                          {arc.out_edge(edge): full[arc, edge][0] for edge in EDGES},
                                          {arc.out_edge(edge): full[arc, edge][1] for edge in EDGES}))

    # Every arc missed
    if left_out and not groups:
        raise Miss(f"{cell.name}: every arc missed; " + "; ".join(f"{pin} {sense} {error}" for pin, sense, error in left_out))

    # Pin capacitances
    caps = pin_caps(run, kit, corner, cell, loads[0])
    return CellResult(cell, tuple(slews), loads, groups, caps, notes, left_out)


def pin_caps(run, kit, corner, cell, load, slew=PIN_CAP_SLEW):
    """{pin: {'rise_capacitance': F, 'fall_capacitance': F, 'capacitance': F}} by charge over swing.

    load is the output's load (F); slew is the 20-80 % time (s) of the pin's edges.
    """
    pins = list(cell.pins)
    figures = run([pin_cap_job(kit, corner, cell, pin, load, slew) for pin in pins])
    found = {}
    for pin, result in zip(pins, figures):
        rise = measure.charge_over_swing(result["head"]["qrise"], corner.vdd)
        fall = measure.charge_over_swing(result["head"]["qfall"], corner.vdd)
        found[pin] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
    return found
