import dataclasses
import math
import statistics
from pathlib import Path

from .. import cases as casesmod, characterise, drivers, kit as kitmod, logic, pending as pendingmod, reduce as reducemod
from ..formats import spef, verilog
from ..model import math as mathmod, moments, tree
from ..spice import pool
from ..units import FF, PS
from . import reference, tables, thevenin

# The three input slews of every case: the table's first, one off the grid in the middle of an interval
# (290 to 420 ps), and one in the last interval (1750 to 2507.4 ps).
SLEWS = (18.6e-12, 355e-12, 2000e-12)  # s
EDGES = ("rise", "fall")
# The specification's bound on unseen points: 5 % or 2 ps, whichever is larger.
BOUND_SHARE = 0.05
BOUND_TIME = 2e-12  # s
# The Thevenin ramp's own 20-80 % time is the NLDM transition at the trial load (Method, Playback).
MATCH = "source"
# Deck time of the driver input's 50 % beyond the earliest event of the run.
LEAD = 20e-12  # s
TAIL = 1e-9  # s; after the last event that the run must see
SPANS = 10  # time constants after the source's end
COLUMNS = ["case", "class", "corner", "driver", "arc", "sense", "input_edge", "output_edge", "input_slew_ps", "stage",
           "net", "sink", "sink_cell", "t50_reference_ps", "t50_model_ps", "error_pct", "sink_part_pct",
           "driver_part_pct", "normalised", "elmore_ps", "elmore_pessimism_pct", "slew_reference_ps", "slew_model_ps"]


class PlaybackError(Exception):
    """A playback that cannot be made: a case, a driver model or a run that is missing or garbled."""


# FIGURES

def normalised(model, reference_time):
    """|model - reference| over the larger of BOUND_SHARE of the reference and BOUND_TIME; 1 is the bound."""
    if not (math.isfinite(model) and math.isfinite(reference_time)) or reference_time <= 0:
        raise PlaybackError(f"a delay of {reference_time!r} s against {model!r} s cannot be judged")
    return abs(model - reference_time) / max(BOUND_SHARE * reference_time, BOUND_TIME)


def worst(rows, key):
    """The row with the greatest key(row); of equal ones the first. An empty list is an error."""
    return tables.worst(rows, key, PlaybackError)


# CASES

@dataclasses.dataclass
class Case:
    """A case as playback reads it: its recipe, SPEF (three-state outputs tied off read as loads) and Verilog."""

    name: str
    kind: str
    driver: tuple
    spef_path: Path
    verilog_path: Path
    read: object
    netlist: object


def load_cases(recipes_path, cases_dir, cells):
    found = []
    for recipe in casesmod.read_recipes(recipes_path):
        spef_path = Path(cases_dir) / f"{recipe['name']}.spef"
        verilog_path = spef_path.with_suffix(".v")
        netlist = verilog.read(verilog_path)
        read = spef.read(spef_path, off=reducemod.three_state_off(netlist, cells)).strict()
        found.append(Case(recipe["name"], recipe["class"], tuple(recipe["driver"]), spef_path, verilog_path, read, netlist))
    return found


@dataclasses.dataclass
class Stage:
    """One net of a case and the cell that drives it: the arc (pin, sense, when), the net's edge, its sinks
    {node: (cell, pin)}, and the sink node of the stage above that feeds its repeater (None for the first)."""

    net: str
    driver: str
    cell: str
    pin: str
    sense: str
    when: str
    edge: str
    sinks: dict
    above: object
    depth: int


def stages(case, cells, in_edge):
    """The case's Stages, parents first."""
    try:
        edges, arcs = reference.edges(case.name, case.read, case.netlist, cells, in_edge)
    except reference.PlanError as error:
        raise PlaybackError(str(error)) from None
    feeding = {}
    for name, net in case.read.nets.items():
        for node in net.sinks:
            feeding[net.pins[node].instance] = (name, node)
    found, depth = [], {}
    waiting = list(case.read.nets)
    while waiting:
        left = []
        for name in waiting:
            net = case.read.nets[name]
            driver = net.pins[net.driver]
            above = feeding.get(driver.instance)
            if above is not None and above[0] not in depth:
                left.append(name)
                continue
            depth[name] = 0 if above is None else depth[above[0]] + 1
            arc = arcs[name]
            _, when = logic.tied_arc(cells[driver.cell], arc.pin, arc.levels)
            sinks = {node: (net.pins[node].cell, net.pins[node].pin) for node in net.sinks if not net.pins[node].port}
            found.append(Stage(name, net.driver, driver.cell, arc.pin, arc.sense, when, edges[name], sinks,
                               None if above is None else above[1], depth[name]))
        if len(left) == len(waiting):
            raise PlaybackError(f"case {case.name}: nets {', '.join(left)} wait on each other")
        waiting = left
    return sorted(found, key=lambda stage: stage.depth)


# REDUCED NETS

def net_models(case, cells, caps):
    """({net: moments.Pi}, {sink node: wire Elmore s}) of every net of a case with the sink capacitances caps {node: F}."""
    numbers = mathmod.FloatMath()
    forest = spef.build_trees(case.read, lambda driver, pin: (0.0, 0.0), lambda cell, pin: 0.0,
                              logic.repeater_test(cells, case.netlist.ties()))
    if forest.refused:
        raise PlaybackError(f"case {case.name}: {forest.refused[0]}")
    for node, sink in forest.sinks.items():
        if node not in caps:
            raise PlaybackError(f"case {case.name}: no capacitance for sink {node}")
        if isinstance(sink, tree.Buffer):
            sink.internal_capacitance = caps[node]
        else:
            sink.capacitance = caps[node]
    pis = {name: moments.pi_model(*moments.moments(root, numbers), numbers) for name, root in forest.built.items()}
    pin_of = {id(sink): node for node, sink in forest.sinks.items()}
    wires = {}
    for root in forest.roots.values():
        for sink, (_, wire) in tree.analyse(root, numbers).items():
            wires[pin_of[id(sink)]] = wire
    return pis, wires


def sink_caps(case, files, stage_list, slews):
    """{sink node: timing capacitance F} of every sink at the slew it sees (slews {node: s}) for its net's edge."""
    found = {}
    for stage in stage_list:
        for node, (cell, pin) in stage.sinks.items():
            try:
                found[node] = files[cell].timing_cap(pin, stage.edge, slews[node])
            except drivers.FitError as error:
                raise PlaybackError(f"case {case.name}: sink {node}: {error}") from None
    return found


def driver_lookup(file, stage, slew):
    """driver(C) -> (NLDM delay s, NLDM transition s, local Rd ohm) of a stage's arc at an input slew (s) and load C."""
    def driver(load):
        delay, resistance = file.delay(stage.pin, stage.sense, stage.edge, slew, load, stage.when)
        return delay, file.transition(stage.pin, stage.sense, stage.edge, slew, load, stage.when), resistance
    return driver


def extended(points, vdd, rising):
    """A driving-point waveform [(s, V)] carried on to both rails along its first and last segments."""
    (t0, v0), (t1, v1) = points[0], points[1]
    (u0, w0), (u1, w1) = points[-2], points[-1]
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    head = t0 - (v0 - start) * (t1 - t0) / (v1 - v0)
    tail = u1 + (end - w1) * (u1 - u0) / (w1 - w0)
    return [(head, start), *points, (tail, end)]


@dataclasses.dataclass
class Trial:
    """One stage of one run of the reduced model: its source, pi, C_eff, sink poles, job and figure names."""

    stage: Stage
    slew: float
    origin: float
    pi: object
    c_eff: float
    source: object
    taus: dict
    job: object = None
    names: dict = None
    tref: float = 0.0


def trial(case, corner, files, stage, slew, origin, pis, wires, waveform=None):
    """The reduced run of a stage: its driver's Thevenin ramp at C_eff into the pi, the sinks' poles, the sink part's
    waveform if given. origin: the time of the stage's input 50 % from the case's input 50 % (s)."""
    file = files[stage.cell]
    pi = pis[stage.net]
    y1 = pi.near + pi.far
    try:
        table = file.table(stage.pin, stage.sense, stage.edge, stage.when)
        c_eff, source = thevenin.effective_capacitance(pi, driver_lookup(file, stage, slew), corner.vdd,
                                                       stage.edge == "rise", table.loads[0], MATCH)
    except (drivers.FitError, thevenin.TheveninError) as error:
        raise PlaybackError(f"case {case.name} at {corner.name}, net {stage.net} ({stage.cell} {stage.pin} "
                            f"{stage.edge}, {slew / PS:.4g} ps): {error}") from None
    source = dataclasses.replace(source, start=source.start + origin)
    taus = {node: wires[node] for node in stage.sinks}
    earliest = min([source.start] + ([waveform[0][0]] if waveform else []))
    tref = max(0.0, -earliest) + LEAD
    end = source.start + source.duration + SPANS * (source.resistance * y1 + pi.resistance * pi.far + max(taus.values()))
    tstop = tref + max(end, waveform[-1][0] if waveform else 0.0) + TAIL
    job, names = thevenin.reduced_job(source, pi, sorted(taus.items()), corner.vdd, tref, tstop, waveform,
                                      name=f"{case.name} {corner.name} {stage.net} {stage.edge} {slew / PS:.4g} ps")
    return Trial(stage, slew, origin, pi, c_eff, source, taus, job, names, tref)


# BENCH

@dataclasses.dataclass
class Run:
    """One case at one input edge and slew: its stages, reference run and plan."""

    case: Case
    in_edge: str
    slew: float
    stages: list
    plan: object = None
    playback: object = None


def unmodelled(cases, cells, files, edges=EDGES):
    """{(case name, input edge): reason} of every case and edge with a stage whose driver arc a driver file leaves
    out; an arc that is neither there nor left out is an error."""
    found = {}
    for case in cases:
        for in_edge in edges:
            for stage in stages(case, cells, in_edge):
                file = files[stage.cell]
                if (stage.pin, stage.sense, stage.edge, stage.when) in file.tables:
                    continue
                error = file.left_out.get((stage.pin, stage.sense)) or file.left_out_cell
                if not error:
                    raise PlaybackError(f"case {case.name}: {file.path} has no tables of {stage.pin} {stage.sense} "
                                        f"{stage.when + ' ' if stage.when else ''}output {stage.edge} and does not leave it out")
                found[case.name, in_edge] = f"{stage.cell} {stage.pin} {stage.sense} output {stage.edge}: {error}"
                break
    return found


def reference_runs(runner, kit, corner, cells, cases, slews=SLEWS, edges=EDGES, skip=()):
    """A Run of every case, input edge and slew but the (case name, input edge) in skip, with its reference run (a)
    made and read."""
    runs = [Run(case, in_edge, slew, stages(case, cells, in_edge)) for case in cases for in_edge in edges
            for slew in slews if (case.name, in_edge) not in skip]
    jobs = []
    for run in runs:
        try:
            job, run.plan = reference.reference_job(kit, corner, cells, run.case.spef_path, run.case.verilog_path,
                                                    run.in_edge, run.slew, name=f"{run.case.name} reference")
        except reference.PlanError as error:
            raise PlaybackError(str(error)) from None
        jobs.append(job)
    for run, figures in zip(runs, runner(jobs)):
        try:
            run.playback = reference.read_run(run.plan, figures)
        except reference.PlanError as error:
            raise PlaybackError(str(error)) from None
    return runs


def play(runner, kit, corner, cells, files, cases, slews=SLEWS, edges=EDGES, skip=()):
    """Every case at every input edge and slew, but the (case name, input edge) in skip: the per-sink rows (dicts of
    COLUMNS, numbers in SI)."""
    runs = reference_runs(runner, kit, corner, cells, cases, slews, edges, skip)

    # Reduced runs, stage by stage: reference-slew caps, then each sink's cap at the slew it saw in that model
    timing = {id(run): {} for run in runs}  # sink node -> (t50 from the case's input 50 %, slew)
    parts = {id(run): {} for run in runs}
    done = {id(run): {} for run in runs}
    depth = 0
    while any(stage.depth == depth for run in runs for stage in run.stages):
        chosen = [(run, stage) for run in runs for stage in run.stages if stage.depth == depth]
        seen = {}  # (run, sink node) -> its slew in this depth's first pass
        for count in (1, 2):
            trials = []
            for run, stage in chosen:
                if stage.above is None:
                    slew, origin = run.slew, 0.0
                else:
                    origin, slew = timing[id(run)][stage.above]
                # A net's pi holds its own sinks only: the others stand at the reference slew or at their last.
                at = {node: characterise.REFERENCE_SLEW for node in _all_sinks(run)}
                at.update({node: values[1] for node, values in timing[id(run)].items()})
                if count == 2:
                    at.update({node: seen[id(run), node] for node in stage.sinks})
                pis, wires = net_models(run.case, cells, sink_caps(run.case, files, run.stages, at))
                waveform = None
                if count == 2:
                    points = run.playback.waveforms.get(stage.driver)
                    if points is None:
                        raise PlaybackError(f"case {run.case.name}: the reference run has no waveform of {stage.driver}")
                    waveform = extended(points, corner.vdd, stage.edge == "rise")
                trials.append((run, trial(run.case, corner, files, stage, slew, origin, pis, wires, waveform)))
            # The first pass needs the sinks' slews only: the reduced model in closed form gives them.
            if count == 1:
                for run, found in trials:
                    for node, slew_seen in thevenin.sink_slews(found.source, found.pi, sorted(found.taus.items())).items():
                        seen[id(run), node] = slew_seen
                continue
            results = runner([found.job for _, found in trials])
            for (run, found), figures in zip(trials, results):
                head = figures.get("head") if isinstance(figures, dict) else None
                missing = [name for name in found.names if not isinstance(head, dict) or not isinstance(
                    head.get(name), (int, float)) or not math.isfinite(head[name])]
                if missing:
                    raise PlaybackError(f"case {run.case.name} at {corner.name}: the reduced run of net "
                                        f"{found.stage.net} has no figure {missing[0]}")
                times = thevenin.reduced_times(head, found.names, found.tref)
                for node in found.stage.sinks:
                    for what in ("t50", "t20", "t80"):
                        if (node, what) not in times:
                            raise PlaybackError(f"case {run.case.name}: the reduced run has no {what} of sink {node}")
                    timing[id(run)][node] = (times[node, "t50"], abs(times[node, "t80"] - times[node, "t20"]))
                    if (node, "part_t50") not in times:
                        raise PlaybackError(f"case {run.case.name}: the reduced run has no sink part of {node}")
                    parts[id(run)][node] = times[node, "part_t50"]
                done[id(run)][found.stage.net] = found
        depth += 1

    # Rows
    rows = []
    for run in runs:
        rows += rows_of(run, corner, cells, files, timing[id(run)], parts[id(run)], done[id(run)])
    return rows


def _all_sinks(run):
    return [node for stage in run.stages for node in stage.sinks]


def elmores(run, files, found):
    """{sink: s}: the sum of stage Elmores d0 + Rd y1 + wire Elmore along the sink's path, each stage's whole-axis
    line at the stage's input slew, on the pass's pi (Method, Elmore's pessimism)."""
    totals = {}
    for stage in run.stages:
        trial_ = found[stage.net]
        resistance, delay = files[stage.cell].model(stage.pin, stage.sense, stage.edge, trial_.slew, stage.when)
        base = delay + resistance * (trial_.pi.near + trial_.pi.far) + (totals[stage.above] if stage.above else 0.0)
        for node, tau in trial_.taus.items():
            totals[node] = base + tau
    return totals


def rows_of(run, corner, cells, files, timing, parts, found):
    first = run.stages[0]
    elmore = elmores(run, files, found)
    rows = []
    for stage in run.stages:
        for node, (cell, _) in sorted(stage.sinks.items()):
            reference_time = run.playback.delays.get(node)
            if reference_time is None:
                raise PlaybackError(f"case {run.case.name}: the reference run has no delay of sink {node}")
            model = timing[node][0]
            error = (model - reference_time) / reference_time
            sink_part = (parts[node] - reference_time) / reference_time
            rows.append({"case": run.case.name, "class": run.case.kind, "corner": corner.name, "driver": first.cell,
                         "arc": " ".join(part for part in (first.pin, first.sense, first.when) if part),
                         "sense": first.sense, "input_edge": run.in_edge, "output_edge": first.edge,
                         "input_slew": run.slew, "stage": stage.depth + 1, "net": stage.net, "sink": node,
                         "sink_cell": cell, "t50_reference": reference_time, "t50_model": model, "error": error,
                         "sink_part": sink_part, "driver_part": error - sink_part,
                         "normalised": normalised(model, reference_time), "elmore": elmore[node],
                         "elmore_pessimism": (elmore[node] - reference_time) / reference_time,
                         "slew_reference": run.playback.slews[node], "slew_model": timing[node][1]})
    return rows


def write_rows(path, rows):
    tables.write_csv(path, COLUMNS, [[
        row["case"], row["class"], row["corner"], row["driver"], row["arc"], row["sense"], row["input_edge"],
        row["output_edge"], f"{row['input_slew'] / PS:.6g}", row["stage"], row["net"], row["sink"], row["sink_cell"],
        f"{row['t50_reference'] / PS:.6f}", f"{row['t50_model'] / PS:.6f}", f"{100 * row['error']:.6f}",
        f"{100 * row['sink_part']:.6f}", f"{100 * row['driver_part']:.6f}", f"{row['normalised']:.6f}",
        f"{row['elmore'] / PS:.6f}", f"{100 * row['elmore_pessimism']:.6f}", f"{row['slew_reference'] / PS:.6f}",
        f"{row['slew_model'] / PS:.6f}"] for row in rows])


def group_key(row):
    return (row["driver"], row["arc"], row["input_edge"], row["input_slew"], row["class"])


def group_name(row):
    pin, sense = row["arc"].split()[:2]
    return (f"{row['driver']}_{pin}_{sense}_in_{row['input_edge']}_{row['input_slew'] / PS:.4g}ps_"
            f"{row['class']}").replace(".", "p")


# LEFT OUT

def arc_key(row):
    """(driver cell, pin, sense, when, output edge) of the case's driver arc that a row's path starts from."""
    pin, sense, *when = row["arc"].split()
    return row["driver"], pin, sense, when[0] if when else "", row["output_edge"]


def missed_arcs(rows):
    """{arc_key: worst row} of every driver arc whose worst sink, over every case and input slew it drives, is past
    the bound (normalised above 1); of equal ones the first."""
    groups = {}
    for row in rows:
        groups.setdefault(arc_key(row), []).append(row)
    found = {}
    for key, members in groups.items():
        top = worst(members, lambda row: row["normalised"])
        if top["normalised"] > 1:
            found[key] = top
    return found


def left_out_rows(missed, corner_name):
    """[(pending key, reason)] of the missed driver arcs, each with its measured error."""
    found = []
    for (cell, pin, sense, when, edge), row in sorted(missed.items()):
        state = f"/{when}" if when else ""
        found.append((f"brief:arc:{cell}/{pin}/{sense}{state}/playback_{edge}/{corner_name}",
                      f"left out of the driver file by playback: {describe(row)}"))
    return found


def describe(row):
    return (f"{row['case']} {row['sink']} input {row['input_edge']} at {row['input_slew'] / PS:.4g} ps, "
            f"{row['t50_model'] / PS:.3f} ps against {row['t50_reference'] / PS:.3f} ps ({100 * row['error']:+.3f} %, "
            f"normalised {row['normalised']:.3f})")


def report(rows, corner_name, out=print):
    """Print every group's worst and median |error| and the gated worst_normalised. Returns (worst_normalised,
    missed arcs). A driver arc past the bound is left out: its sinks leave the gated figure and are printed with it,
    and a case with no arc left is listed; with no sink left the figure cannot be made."""
    if not rows:
        raise PlaybackError(f"no sink was played back at {corner_name}")
    missed = missed_arcs(rows)
    for key, reason in left_out_rows(missed, corner_name):
        out(f"# left out: {key}  {reason}")
    for case in sorted({row["case"] for row in rows}):
        if all(arc_key(row) in missed for row in rows if row["case"] == case):
            out(f"# no driver model: case {case}, every arc that drives it is left out")
    rows = [row for row in rows if arc_key(row) not in missed]
    if not rows:
        raise PlaybackError(f"every driver arc at {corner_name} missed the bound, so no figure is left to gate")
    groups = {}
    for row in rows:
        groups.setdefault(group_key(row), []).append(row)
    out(f"# playback at {corner_name}: {len(rows)} sinks in {len(groups)} groups; error = (t50 reduced - t50 "
        f"transistor) / t50 transistor, from the driver input's 50 %")
    for key in sorted(groups, key=lambda key: (key[0], key[1], key[2], key[3], key[4])):
        members = groups[key]
        top = worst(members, lambda row: abs(row["error"]))
        name = group_name(members[0])
        cases = sorted({row["case"] for row in members})
        out(f"# group {name} ({', '.join(cases)}; {members[0]['arc']}): {len(members)} sinks, worst {top['sink']} "
            f"{100 * top['error']:+.3f} % (sink part {100 * top['sink_part']:+.3f} %, driver part "
            f"{100 * top['driver_part']:+.3f} %)")
        out(f"worst_pct_{name} = {100 * abs(top['error']):.4f}")
        out(f"median_pct_{name} = {100 * statistics.median(abs(row['error']) for row in members):.4f}")
    ranked = sorted(rows, key=lambda row: -row["normalised"])
    for row in ranked[:5]:
        out(f"# worst sink: {row['case']} {row['sink']} {row['input_edge']} {row['input_slew'] / PS:.4g} ps: "
            f"{row['t50_model'] / PS:.3f} ps against {row['t50_reference'] / PS:.3f} ps ({100 * row['error']:+.3f} %, "
            f"normalised {row['normalised']:.3f})")
    for kind in sorted({row["class"] for row in rows}):
        values = [100 * row["elmore_pessimism"] for row in rows if row["class"] == kind]
        out(f"# Elmore's pessimism, {kind}: {min(values):+.1f} % to {max(values):+.1f} % (a histogram, not a gate)")
    top = ranked[0]
    out(f"worst_normalised = {top['normalised']:.4f}")
    return top["normalised"], missed


def bench(corner_name, build="build", recipes=Path("tests/cases/recipes.toml"), cases_dir=Path("tests/cases"),
          out=print, workers=None, pending_path=None):
    """`cerise prove playback`: every case at a corner; writes build/prove/playback/<corner>.csv and prints the figures.
    A driver arc that misses is left out (leave_out)."""
    corner = kitmod.corner(corner_name)
    kit = kitmod.kit()
    cells = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))
    files = reducemod.driver_files(Path(build) / "drivers", corner_name, cells)
    cases = load_cases(recipes, cases_dir, cells)
    skip = unmodelled(cases, cells, files)
    for (name, in_edge), reason in sorted(skip.items()):
        out(f"# no driver model: case {name}, input {in_edge}: {reason}")
    with pool.Pool(kit, build=build, workers=workers) as runner:
        rows = play(runner.run, kit, corner, cells, files, cases, skip=skip)
    write_rows(Path(build) / "prove" / "playback" / f"{corner_name}.csv", rows)
    figure, missed = report(rows, corner_name, out)
    leave_out(missed, corner, cells, build, pending_path)
    return figure


def leave_out(missed, corner, cells, build, pending_path):
    """Take the missed arcs out of the corner's driver files and linear library, and list them in the playback
    block of pending_path (none: no list) for this corner, in place of the corner's rows of the last run."""
    folder = Path(build) / "drivers"
    for (cell, pin, sense, when, edge), row in missed.items():
        drivers.leave_out(folder / corner.name / f"{cell}.toml", pin, sense, when, edge, describe(row))
    if missed:
        kit = kitmod.kit()
        drivers.write_linear(folder, corner, cells, {name: kitmod.cell_area(kit.cell_lef, name) for name in cells})
    if pending_path is not None:
        pendingmod.write_block(pending_path, pendingmod.PLAYBACK, f"/{corner.name}", left_out_rows(missed, corner.name))
