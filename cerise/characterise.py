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


def slews_for(cell):
    """The slew axis in s of a cell: the common grid and the cell's added_slews, in order.

    An added slew must lie inside the grid and off its points.
    """
    found = list(SLEWS)
    for slew in cell.added_slews:
        # Points closer than 0.1 ps would print as one in the Liberty's index.
        if not SLEWS[0] < slew < SLEWS[-1] or any(abs(slew - point) < 0.1 * PS for point in found):
            raise logic.FunctionError(f"{cell.name}: added slew {slew / PS:.6g} ps is not inside the grid and 0.1 ps "
                                      f"or more off its points and the other added slews")
        found.append(slew)
    return tuple(sorted(found))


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
# The .tran step of a delay deck is at most 10 ps at every slew; ngspice's truncation-error control
# takes smaller steps where the input ramp or the output moves fast (Method, Decks).
MAX_STEP = 10e-12  # s
PIN_CAP_SLEW = 50e-12  # s
# A sink sees edges faster than the table's first slew (buf_8 on a short net: 12.5 ps at tt_27), so its
# timing capacitance is also measured at these.
FAST_SLEWS = (5e-12, 10e-12)  # s
T0 = 10e-12  # s; the input ramp's start


def node(pin):
    return pin.lower()


def _sides(levels, drive):
    return "\n".join(f"vside_{node(pin)} {node(pin)} 0 {{{'vdd' if level else '0'}}}"
                     for pin, level in levels.items() if pin != drive)


def _common(kit, corner, cell, reltol):
    return dict(MODELS=kit.model_lines(corner), NETLIST=kit.cell_spice, TEMP=f"{corner.temp:g}", VDD=f"{corner.vdd:g}",
                CELL=cell.name, PORTS=" ".join(node(port) for port in cell.ports), RELTOL=f"{reltol:g}")


def point_label(slew, load=None):
    """The label that a packed deck prints before a point's figures: its input slew, and its load (F) where it has one."""
    return f"slew={slew / PS:.6g}ps" + ("" if load is None else f",load={load:.6g}")


def ramp_pwl(v0, v1, slew):
    """The PWL of a straight input ramp from T0 whose 20-80 % time is slew (s), from v0 to v1 (V)."""
    # The end goes in with all 17 digits (repr), so that the input ends exactly slew / 0.6 after t0.
    return f"0 {v0} {T0!r} {v0} {T0 + measure.ramp_time(slew)!r} {v1}"


def load_runs(source, levels, runs, stop, max_step):
    """The .control lines of a packed deck: for each (slew, loads) of runs, the source's ramp set by alter, then a
    transient at each load, each plot destroyed after it. stop(slew) is the transient's ceiling (s)."""
    lines = []
    for slew, loads in runs:
        lines += [f"alter @{source}[pwl] = [ {ramp_pwl(*levels, slew)} ]",
                  f"foreach load {' '.join(f'{load:.6g}' for load in loads)}",
                  f'  echo "cerise_point = {point_label(slew)},load=$load"',
                  "  alter cload $load",
                  f"  tran {max_step:.6g} {stop(slew):.6g} 0 {max_step:.6g}",
                  "  destroy all",
                  "end"]
    return "\n".join(lines)


def run_points(runs):
    """The labels of every point of a packed deck's runs, in order."""
    return tuple(point_label(slew, load) for slew, loads in runs for load in loads)


def by_run(result, runs):
    """[{'points': [...]}] of one packed result, a run a (slew, loads) of runs, in order."""
    points, found = iter(result["points"]), []
    for _, loads in runs:
        found.append({"points": [next(points) for _ in loads]})
    return found


def _levels(corner, in_edge):
    return ("0", f"{corner.vdd:g}") if in_edge == "rise" else (f"{corner.vdd:g}", "0")


def delay_job(kit, corner, cell, arc, in_edge, slew, loads, reltol=RELTOL, max_step=MAX_STEP):
    """One ngspice run: the arc at one input slew (s), looping over loads (F)."""
    return delay_runs_job(kit, corner, cell, arc, in_edge, ((slew, tuple(loads)),), reltol, max_step)


def delay_runs_job(kit, corner, cell, arc, in_edge, runs, reltol=RELTOL, max_step=MAX_STEP):
    """One ngspice run of the arc and input edge: each (input slew in s, loads in F) of runs, in order.

    reltol is ngspice's relative tolerance; the .tran step is at most max_step (s).
    """
    out_edge = arc.out_edge(in_edge)
    levels = _levels(corner, in_edge)
    deck = pool.fill(pool.template("delay_slew"), **_common(kit, corner, cell, reltol),
                     PIN=arc.pin, OUT=cell.output, IN_EDGE=in_edge, OUT_EDGE=out_edge,
                     PWL=ramp_pwl(*levels, runs[0][0]), LOAD0=f"{runs[0][1][0]:.6g}",
                     SIDES=_sides(arc.levels, arc.pin), PIN_NODE=node(arc.pin), OUT_NODE=node(cell.output),
                     RUNS=load_runs("vin", levels, runs, lambda slew: T0 + 2 * measure.ramp_time(slew) + 40e-9, max_step))
    slews = " ".join(f"{slew:.3g}" for slew, _ in runs)
    return pool.Job(deck, needs=("tin", "tin20", "tin80", "t50", "t20", "t80"), points=run_points(runs),
                    name=f"{cell.name} {arc.pin} {arc.when} {in_edge} {slews}")


# The disable deck holds the output at these shares of vdd: the first makes the table, and the others
# must move no entry past the table bound (Method, Three-state arcs).
HOLDS = (0.5, 0.4, 0.6)
# The release is over within the input's ramp; this much past its end is room to spare.
RELEASE_TAIL = 1e-9  # s


def three_state_job(kit, corner, cell, arc, slew, loads, reltol=RELTOL, max_step=MAX_STEP):
    """One ngspice run of an enable arc at one input slew (s), looping over loads (F)."""
    return three_state_runs_job(kit, corner, cell, arc, ((slew, tuple(loads)),), reltol, max_step)


def three_state_runs_job(kit, corner, cell, arc, runs, reltol=RELTOL, max_step=MAX_STEP):
    """One ngspice run of an enable arc (a logic.ThreeStateArc): each (input slew in s, loads in F) of runs.

    The output is held at the rail opposite its driven level until just before the edge.
    """
    if arc.kind != "three_state_enable":
        raise ValueError(f"{cell.name}: {arc.kind} runs in release_job")
    in_edge = arc.in_edge
    levels = _levels(corner, in_edge)
    values = dict(**_common(kit, corner, cell, reltol), PIN=arc.pin, OUT=cell.output, IN_EDGE=in_edge,
                  OUT_EDGE=arc.out_edge, PWL=ramp_pwl(*levels, runs[0][0]), LOAD0=f"{runs[0][1][0]:.6g}",
                  SIDES=_sides(arc.levels | {arc.pin: 0}, arc.pin), PIN_NODE=node(arc.pin), OUT_NODE=node(cell.output),
                  START="{0.2*vdd}" if in_edge == "rise" else "{0.8*vdd}",
                  RUNS=load_runs("vin", levels, runs, lambda slew: T0 + 2 * measure.ramp_time(slew) + 40e-9, max_step))
    deck = pool.fill(pool.template("enable"), **values, HOLD="vss" if arc.driven else "vdd", TOPEN=f"{T0 / 2:.6g}")
    needs = ("vstart", "tin", "tin20", "tin80", "t50", "t20", "t80")
    slews = " ".join(f"{slew:.3g}" for slew, _ in runs)
    return pool.Job(deck, needs=needs, points=run_points(runs), name=f"{cell.name} {arc.pin} {arc.kind} {arc.out_edge} {slews}")


def release_job(kit, corner, cell, arc, slews, hold=HOLDS[0], reltol=RELTOL, max_step=MAX_STEP):
    """One ngspice run of a disable arc (a logic.ThreeStateArc) at each input slew (s): the output held at hold x vdd,
    the release time where the driver's current into the hold has fallen to half its value before the edge."""
    if arc.kind != "three_state_disable":
        raise ValueError(f"{cell.name}: {arc.kind} has no release")
    levels = _levels(corner, arc.in_edge)
    runs = []
    for slew in slews:
        stop = T0 + measure.ramp_time(slew) + RELEASE_TAIL
        runs += [f"alter @vin[pwl] = [ {ramp_pwl(*levels, slew)} ]", f'echo "cerise_point = {point_label(slew)}"',
                 f"tran {max_step:.6g} {stop:.6g} 0 {max_step:.6g}", f"meas tran i0 find i(vhold) at={T0 / 2!r}",
                 "let half = i0 / 2", "meas tran trel when i(vhold)=$&half cross=1", "destroy all"]
    deck = pool.fill(pool.template("disable"), **_common(kit, corner, cell, reltol), PIN=arc.pin, OUT=cell.output,
                     IN_EDGE=arc.in_edge, OUT_EDGE=arc.out_edge, DRIVEN=arc.driven, PWL=ramp_pwl(*levels, slews[0]),
                     SIDES=_sides(arc.levels | {arc.pin: 0}, arc.pin), PIN_NODE=node(arc.pin),
                     OUT_NODE=node(cell.output), HOLD=f"{hold:g}", RUNS="\n".join(runs))
    return pool.Job(deck, needs=("tin", "tin20", "tin80", "i0", "trel"), points=tuple(point_label(slew) for slew in slews),
                    name=f"{cell.name} {arc.pin} {arc.kind} {arc.out_edge} hold {hold:g}")


def pin_cap_job(kit, corner, cell, pin, load, slew=PIN_CAP_SLEW, reltol=RELTOL):
    """One ngspice run: charge over swing of one pin in its sink state, each edge from its own operating point.

    slew is the 20-80 % time (s) of both edges; reltol is ngspice's relative tolerance.
    """
    sides = dict(cell.pins[pin].get("sink", {}))
    ramp = measure.ramp_time(slew)
    tend = pin_cap_times(slew)[2]
    tmax = slew / 20
    deck = pool.fill(pool.template("pin_cap"), **_two_copies(kit, corner, cell, pin, load, reltol), PIN=pin,
                     PIN_NODE=node(pin), RAMP=repr(ramp), T0=f"{T0:.6g}", TEND=f"{tend:.6g}", SIDES=_sides(sides, pin),
                     TSTEP=f"{tmax:.6g}", TMAX=f"{tmax:.6g}", TSTOP=f"{tend + 2 * tmax:.6g}")
    return pool.Job(deck, needs=PIN_CAP_FIGURES, name=f"{cell.name} {pin} pin_cap {slew:.3g}")


def _two_copies(kit, corner, cell, pin, load, reltol):
    """The template values of a deck with two copies of the cell, one whose pin rises and one whose pin falls."""
    # Each copy has its own pin and output; the side pins and supplies are shared.
    own = {pin, cell.output}
    ports = {edge: " ".join(node(port) + (f"_{edge}" if port in own else "") for port in cell.ports)
             for edge in ("rise", "fall")}
    loads = "" if pin == cell.output else "\n".join(f"cload_{edge} {node(cell.output)}_{edge} 0 {load:.6g}"
                                                     for edge in ("rise", "fall"))
    common = _common(kit, corner, cell, reltol)
    del common["PORTS"]
    return dict(common, PORTS_RISE=ports["rise"], PORTS_FALL=ports["fall"], LOAD_LINES=loads)


def timing_cap_job(kit, corner, cell, pin, load, slews, reltol=RELTOL):
    """One ngspice run of one pin in its sink state at each input slew (s): the charges of each edge up to the pin's
    own 50 %, each transient ending with its ramp. load is the output's load (F)."""
    sides = dict(cell.pins[pin].get("sink", {}))
    runs = []
    for count, slew in enumerate(slews):
        tend, tmax = T0 + measure.ramp_time(slew), slew / 20
        # The first slew is the deck's own; each later one builds the circuit again (the template says why).
        runs += ([] if count == 0 else [f"alterparam ramp={measure.ramp_time(slew)!r}", "reset"])
        runs += [f'echo "cerise_point = {point_label(slew)}"', f"tran {tmax:.6g} {tend + 2 * tmax:.6g} 0 {tmax:.6g}",
                 "destroy all"]
    deck = pool.fill(pool.template("timing_cap"), **_two_copies(kit, corner, cell, pin, load, reltol), PIN=pin,
                     PIN_NODE=node(pin), RAMP=repr(measure.ramp_time(slews[0])), T0=f"{T0:.6g}", SIDES=_sides(sides, pin),
                     RUNS="\n".join(runs))
    return pool.Job(deck, needs=TIMING_CAP_FIGURES, points=tuple(point_label(slew) for slew in slews),
                    name=f"{cell.name} {pin} timing_cap")


PIN_CAP_FIGURES = ("qrise", "qfall", "qhalfrise", "qhalffall", "irise0", "ifall0")
TIMING_CAP_FIGURES = ("qhalfrise", "qhalffall", "irise0", "ifall0")
# A pin's charge over the swing is read this long after its own 50 % crossing, here and in the reference runs:
# a cell's charge has a slow tail (sg13g2_ebufn_2 Z rising: 4.466, 4.505 and 4.544 fF read 3, 6 and 12 ns after
# the ramp, design review C1), so both read it over one window.
CHARGE_WINDOW = 3e-9  # s


def pin_cap_times(slew):
    """(start, middle, end) in s of a pin capacitance deck's windows: t0 / 2, the ramp's middle, CHARGE_WINDOW on."""
    ramp = measure.ramp_time(slew)
    return T0 / 2, T0 + ramp / 2, T0 + ramp / 2 + CHARGE_WINDOW


def edge_charges(head, slew, swing=True):
    """{(edge, 'swing' or 'half'): C} of a pin capacitance run, each without its source's static current: the
    current at rest of the state the pin leaves before its 50 %, of the state it reaches after, which is the
    other copy's at rest. swing False: the charges to 50 % alone, of a timing capacitance run's point."""
    start, middle, end = pin_cap_times(slew)
    found = {}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        before, after = head[f"i{edge}0"], head[f"i{other}0"]
        if swing:
            found[edge, "swing"] = measure.dynamic_charge(head[f"q{edge}"], before, after, start, middle, end)
        found[edge, "half"] = measure.dynamic_charge(head[f"qhalf{edge}"], before, after, start, middle)
    return found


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


# Where an enable arc's output stands when the input has gone its first fifth (its first slew threshold),
# as a share of vdd from the rail opposite its driven level: so that neither the float nor an early start
# is taken for the edge.
START = 0.05


# The table bound of signoff's arcs check: a delay within this share, or within BOUND_TIME, of ngspice.
BOUND_SHARE = 0.05
BOUND_TIME = 2e-12  # s


# A driver that holds its output sources or sinks at least this into the hold before the edge; leakage is
# four orders of magnitude less (193 and 279 uA against about 15 nA at tt_27).
DRIVEN_CURRENT = 1e-6  # A


def release_delays(result, slews, arc):
    """The release delays in s, one a slew, of a release_job's result: trel less the input's 50 %.

    InputError where the input's slew is not the table's, or where the driver does not drive its level into the
    hold before the edge: a driven 1 sources current into it (i0 > 0), a driven 0 sinks it (i0 < 0).
    """
    delays = []
    for point, slew in zip(result["points"], slews, strict=True):
        check_input(point, slew)
        sign = 1 if arc.driven else -1
        if sign * point["i0"] < DRIVEN_CURRENT:
            raise InputError(f"before the edge the driver puts {point['i0'] * 1e6:.4g} uA into the hold, where a driven "
                             f"{arc.driven} {'sources' if arc.driven else 'sinks'} {DRIVEN_CURRENT * 1e6:g} uA or more")
        delays.append(measure.cross_delay(point["tin"], point["trel"]))
    return np.array(delays)


def released_transitions(driven, slews):
    """A disable group's transition tables (s), slews x loads, from the output's driven groups: at each load, the
    least transition of any of them at any slew, by edge, in every row.

    OpenSTA keeps the largest slew of all arcs at a pin (design review R32), so a disable group's transitions
    would raise the output's slew on every path through it; tables no larger than any driven group's, at any
    slew and load, never do, between the table's points too. A released output has no edge of its own.
    """
    found = {}
    for edge in ("rise", "fall"):
        tables = [np.asarray(group.transition[edge]) for group in driven if edge in group.transition]
        if not tables:
            raise ValueError(f"no driven group with a {edge} transition")
        least = np.min([table.min(axis=0) for table in tables], axis=0)
        found[edge] = np.repeat(least[None, :], slews, axis=0)
    return found


def hold_sway(arc, slews, held):
    """The misses of one disable arc whose release moves with the level the output is held at: held is
    {hold: delays in s, a slew}; each other hold must move every slew's delay by no more than the table bound."""
    base = held[HOLDS[0]]
    missed = []
    for hold in HOLDS[1:]:
        moved = held[hold] - base
        worst = int(np.argmax(np.abs(moved) - np.maximum(BOUND_SHARE * np.abs(base), BOUND_TIME)))
        if abs(moved[worst]) > max(BOUND_SHARE * abs(base[worst]), BOUND_TIME):
            missed.append(f"{arc.out_edge}: holding the output at {hold:g} of vdd in place of {HOLDS[0]:g} moves the "
                          f"release by {moved[worst] / PS:+.2f} ps ({base[worst] / PS:.2f} ps against "
                          f"{held[hold][worst] / PS:.2f} ps at {slews[worst] / PS:.4g} ps), past the table bound of "
                          f"{BOUND_SHARE:.0%} or {BOUND_TIME / PS:g} ps")
    return missed


def check_start(figures, arc, vdd, share=START):
    """Raise InputError unless an enable arc's output starts at the rail opposite its driven level, at every point
    of every run."""
    start = 0.0 if arc.driven else vdd
    for run in figures:
        for point in run["points"]:
            if abs(point["vstart"] - start) > share * vdd:
                raise InputError(f"the output starts at {point['vstart']:.4g} V, not within {share:.0%} of vdd of "
                                 f"{start:g} V")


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
    """One Liberty timing group: related pin, sense, when, tables by output edge (s), and timing_type.

    A three-state group's edges are Liberty's: for three_state_disable, rise is 0 to Z and fall 1 to Z.
    """

    related: str
    sense: str
    when: str
    delay: dict
    transition: dict
    timing_type: str = "combinational"


@dataclasses.dataclass
class CellResult:
    """The characterised cell: its grid (s, F), timing groups, pin capacitances (F), and arcs left out.

    left_out: [(related pin, sense, measured error)] of each arc whose tables missed.
    timing_caps: {pin: {'slews': [s], 'rise': [F], 'fall': [F]}}, as timing_caps gives them.
    """

    cell: logic.Cell
    slews: tuple
    loads: tuple
    groups: list
    caps: dict
    notes: list
    left_out: list = dataclasses.field(default_factory=list)
    timing_caps: dict = dataclasses.field(default_factory=dict)


# CHARACTERISATION

def eager(run):
    """A submit for characterise_cell that runs each batch at once: submit(jobs)() gives its figures."""
    def submit(jobs):
        figures = run(jobs)
        return lambda: figures
    return submit


def characterise_cell(run, kit, corner, cell, slews=None, loads=None, tied=(), submit=None):
    """Characterise one cell at one corner. run(jobs) -> figures, in order (a Pool's run).

    submit(jobs) -> wait, where wait() gives the figures (a Pool's submit): every batch that does not wait
    on another is submitted before any is waited on, so that the pool sees them together. Without it, each
    batch runs when it is reached.
    tied: (pin, side state) pairs that a case ties the cell in as a driver; each is tabled in full
    and written as a when arc, however fast it is (Design review, R23).
    """
    submit = submit or eager(run)
    slews = tuple(slews or slews_for(cell))
    loads = tuple(loads or loads_for(cell))
    points = sample_points(slews, loads)
    sampled = tuple((slews[at], tuple(loads[l] for s, l in points if s == at)) for at in sorted({s for s, _ in points}))
    every = tuple((slew, loads) for slew in slews)

    # Side states by pin and sense
    by_group = {}
    for arc in cell.arcs():
        by_group.setdefault((arc.pin, arc.sense), []).append(arc)
    forced = tied_arcs(cell, tied)

    # Samples, three-state arcs and capacitances, submitted together
    samples_of = {}
    for (pin, sense), arcs in by_group.items():
        if len(arcs) > 1:
            pairs = [(arc, in_edge) for in_edge in EDGES for arc in arcs]
            samples_of[pin, sense] = pairs, submit([delay_runs_job(kit, corner, cell, arc, in_edge, sampled)
                                                    for arc, in_edge in pairs])
    three_state = three_state_batches(submit, kit, corner, cell, every)
    caps = pin_caps(None, kit, corner, cell, loads[0], submit=submit)
    timing = timing_caps(None, kit, corner, cell, loads[0], FAST_SLEWS + slews, submit=submit)

    # States to table, and their full tables submitted
    notes, full_of = [], {}
    for (pin, sense), arcs in by_group.items():
        tabled_by_edge = {in_edge: arcs for in_edge in EDGES}
        if len(arcs) > 1:
            pairs, wait = samples_of[pin, sense]
            for in_edge in EDGES:
                samples = {arc: [measure.cross_delay(point["tin"], point["t50"]) for point in result["points"]]
                           for (arc, edge), result in zip(pairs, wait()) if edge == in_edge}
                slowest, tabled = select_states(samples)
                tabled_by_edge[in_edge] = tabled
                notes.append(f"{pin} {sense} input {in_edge}: {len(arcs)} side states sampled, {len(tabled)} tabled, "
                             f"slowest {slowest.when}")
        # A state tabled for one input edge is tabled for the other too, so that its when arc holds both
        # output edges: constants that select the state disable the default arc in OpenSTA.
        wanted = sorted({(arc, in_edge) for tabled in [*tabled_by_edge.values(), [arc for arc in forced if arc in arcs]]
                         for arc in tabled for in_edge in EDGES}, key=lambda pair: (pair[0].when, pair[1]))
        full_of[pin, sense] = tabled_by_edge, wanted, submit([delay_runs_job(kit, corner, cell, arc, in_edge, every)
                                                              for arc, in_edge in wanted])

    groups, left_out = [], []
    for (pin, sense), arcs in by_group.items():
        tabled_by_edge, wanted, wait = full_of[pin, sense]
        full, missed = {}, []
        for (arc, in_edge), result in zip(wanted, wait()):
            try:
                full[arc, in_edge] = tables(by_run(result, every), slews)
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

        # When arcs, tied states among them
        if len(arcs) > 1:
            for arc in sorted({arc for arc, _ in full}, key=lambda arc: arc.when):
                groups.append(TimingGroup(pin, sense, arc.when,
                                          {arc.out_edge(edge): full[arc, edge][0] for edge in EDGES},
                                          {arc.out_edge(edge): full[arc, edge][1] for edge in EDGES}))

    # Three-state arcs
    # An enable group is tabled first: a disable group's transitions are bounded by its (Method, Three-state arcs).
    enabled = {}
    for kind, arcs, declared, wait in three_state:
        if declared:
            left_out.append((arcs[0].pin, kind, "; ".join(declared)))
            continue
        delay, transition, missed = {}, {}, []
        if kind == "three_state_enable":
            for arc, result in zip(arcs, wait()):
                runs = by_run(result, every)
                try:
                    check_start(runs, arc, corner.vdd)
                    delay[arc.out_edge], transition[arc.out_edge] = tables(runs, slews)
                except InputError as error:
                    missed.append(f"{arc.out_edge}: {error}")
            if not missed:
                enabled = transition
        else:
            results = wait()
            for count, arc in enumerate(arcs):
                # Each arc's runs at every hold, taken together before any is checked
                runs = dict(zip(HOLDS, results[count * len(HOLDS):(count + 1) * len(HOLDS)], strict=True))
                try:
                    held = {hold: release_delays(result, slews, arc) for hold, result in runs.items()}
                except InputError as error:
                    missed.append(f"{arc.out_edge}: {error}")
                    continue
                missed += hold_sway(arc, slews, held)
                delay[arc.out_edge] = np.repeat(held[HOLDS[0]][:, None], len(loads), axis=1)
            transition = released_transitions([*groups, *([TimingGroup(arcs[0].pin, "", "", {}, enabled)] if enabled
                                                          else [])], len(slews))
        if missed:
            left_out.append((arcs[0].pin, kind, "; ".join(missed)))
            continue
        groups.append(TimingGroup(arcs[0].pin, arcs[0].sense, "", delay, transition, kind))

    # Every arc missed
    if left_out and not groups:
        raise Miss(f"{cell.name}: every arc missed; " + "; ".join(f"{pin} {sense} {error}" for pin, sense, error in left_out))
    return CellResult(cell, tuple(slews), loads, groups, caps(), notes, left_out, timing())


def three_state_batches(submit, kit, corner, cell, every):
    """[(kind, arcs, declared misses, wait)] of the cell's three-state groups, their runs submitted: the enable
    group's tables, then the disable group's releases at each hold of HOLDS, arc by arc.

    Each group holds both output edges, one side state each. A group that cells.toml leaves out at this
    corner, with the miss that signoff measured there, is not run (its wait is None).
    """
    by_kind = {}
    for arc in cell.three_state_arcs():
        by_kind.setdefault(arc.kind, []).append(arc)
    found = []
    for kind in sorted(by_kind, key=lambda kind: kind != "three_state_enable"):
        arcs = by_kind[kind]
        declared = [error for pin, arc, where, error in cell.left_out if (pin, arc, where) == (arcs[0].pin, kind, corner.name)]
        if declared:
            wait = None
        elif kind == "three_state_enable":
            wait = submit([three_state_runs_job(kit, corner, cell, arc, every) for arc in arcs])
        else:
            slews = tuple(slew for slew, _ in every)
            wait = submit([release_job(kit, corner, cell, arc, slews, hold) for arc in arcs for hold in HOLDS])
        found.append((kind, arcs, declared, wait))
    return found


def tied_arcs(cell, tied):
    """The logic.Arc of each (pin, side state) that a case ties; a state in which the output does not follow
    the pin is an error."""
    found = []
    for pin, levels in tied:
        arc = logic.tied_arc(cell, pin, levels)
        if arc is None:
            raise logic.FunctionError(f"{cell.name}: a case ties {pin} with {logic.when(dict(levels))}, a state in "
                                      f"which the output does not follow {pin}")
        found.append(arc[0])
    return found


def timing_caps(run, kit, corner, cell, load, slews, submit=None):
    """{pin: {'slews': [s], 'rise': [F], 'fall': [F]}}: each pin's timing capacitance at each input slew.

    The timing capacitance of an edge is the charge drawn up to the pin's own 50 % crossing, divided
    by vdd / 2, in the pin's sink state (Method, Timing capacitance). load is the output's load (F).
    With submit (as characterise_cell takes it), the runs are submitted and a function that waits for them
    and gives the capacitances is returned.
    """
    pins = list(cell.pins)
    wait = (submit or eager(run))([timing_cap_job(kit, corner, cell, pin, load, tuple(slews)) for pin in pins])

    def found():
        made = {}
        for pin, result in zip(pins, wait()):
            charges = [edge_charges(point, slew, swing=False) for point, slew in zip(result["points"], slews, strict=True)]
            made[pin] = {"slews": list(slews),
                         **{edge: [measure.charge_over_swing(charge[edge, "half"], corner.vdd / 2) for charge in charges]
                            for edge in ("rise", "fall")}}
        return made
    return found if submit else found()


def pin_caps(run, kit, corner, cell, load, slew=PIN_CAP_SLEW, submit=None):
    """{pin: {'rise_capacitance': F, 'fall_capacitance': F, 'capacitance': F}} by charge over swing.

    load is the output's load (F); slew is the 20-80 % time (s) of the pin's edges. With submit, as
    timing_caps.
    """
    pins = list(cell.pins)
    wait = (submit or eager(run))([pin_cap_job(kit, corner, cell, pin, load, slew) for pin in pins])

    def found():
        made = {}
        for pin, result in zip(pins, wait()):
            charges = edge_charges(result["head"], slew)
            rise = measure.charge_over_swing(charges["rise", "swing"], corner.vdd)
            fall = measure.charge_over_swing(charges["fall", "swing"], corner.vdd)
            made[pin] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
        return made
    return found if submit else found()
