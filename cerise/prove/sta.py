import dataclasses
import math
import re
import statistics
import tempfile
from pathlib import Path

from .. import kit as kitmod, logic, pending as pendingmod, tools
from ..spice import pool
from ..units import NS, PS
from . import playback, tables

# The specification's bound on timed paths.
BOUND = 0.10
# The Tcl sets a pi and an Elmore for each edge; the reduced SPEF's pi reaches OpenSTA for rising, max paths only.
WAYS = ("tcl", "spef")
KINDS = ("tcl", "spef_rising", "spef_falling")
GATED = ("tcl", "spef_rising")
SPEF_FALLING = ("OpenSTA's RSPF reader files the pi under the rising edge and max paths only, so a falling net on "
                "the SPEF path has no pi and no wire delay (design review R30)")
MARKS = {"^": "rise", "v": "fall"}
COLUMNS = ["case", "class", "corner", "kind", "driver", "arc", "input_edge", "net_edges", "input_slew_ps", "sink",
           "stages", "t50_reference_ps", "sta_ps", "error_pct", "cell_ps", "wire_ps", "slew_carried_ps",
           "slew_arc_ps", "repeater_slew_carried_ps", "repeater_slew_arc_ps"]


class StaError(Exception):
    """An OpenSTA run that cannot be made or read, or a path that it does not time."""


# OPENSTA

def pin_path(node):
    """OpenSTA's name of a Cerise node: instance:pin as instance/pin, a port as itself."""
    instance, colon, pin = node.rpartition(":")
    return f"{instance}/{pin}" if colon else pin


def _braced(items):
    return "{" + " ".join("{" + " ".join(item) + "}" for item in items) + "}"


def script_text(library, verilog, top, parasitics, way, slews, cell_arcs, wire_arcs, driver_pins):
    """The OpenSTA script of one case and way: the settings that tcl/dcalc.tcl takes, then the file itself."""
    return "\n".join([f"set library {{{library}}}", f"set verilog {{{verilog}}}", f"set top {top}",
                      f"set parasitics {{{parasitics}}}", f"set way {way}",
                      "set slews {" + " ".join(f"{slew / PS:.6g}" for slew in slews) + "}",
                      f"set cell_arcs {_braced(cell_arcs)}", f"set wire_arcs {_braced(wire_arcs)}",
                      "set driver_pins {" + " ".join(driver_pins) + "}",
                      f"source {{{Path(__file__).resolve().parent.parent.parent / 'tcl' / 'dcalc.tcl'}}}", ""])


def run_sta(script, folder):
    """OpenSTA's log of a script. A missing sta, an exit other than 0, a time-out, or any warning or error fails."""
    path = Path(folder) / "dcalc_run.tcl"
    path.write_text(script)
    try:
        done = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(path)])
    except tools.ToolError as error:
        raise StaError(f"OpenSTA on {path}: {error}") from None
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise StaError(f"OpenSTA exited {done.returncode}: {log.strip()[-400:]}")
    flagged = [line for line in log.splitlines() if re.match(r"\s*(Warning|Error)\b", line, re.I)]
    if flagged:
        raise StaError(f"OpenSTA: {flagged[0].strip()}")
    if "@end" not in log.splitlines():
        raise StaError("OpenSTA's log stops before its end")
    return log


# READING THE LOG

@dataclasses.dataclass
class Edge:
    """One timing edge of report_edges: disabled (its reason, or ''), condition, and arcs {(in edge, out edge):
    (max delay s, arc disabled)}."""

    disabled: str
    condition: str
    arcs: dict


@dataclasses.dataclass
class Slew:
    """What one slew's block of the log gives: cells {(from, to): [(Edge, {(in, out): (delay s, slew s, driver
    waveform slew s)})]}, wires {(from, to): [Edge]}, carried {pin: {edge: slew s}}."""

    cells: dict
    wires: dict
    carried: dict


def _edges(lines):
    found = []
    for line in lines:
        if not line.strip():
            continue
        arc = re.fullmatch(r"\s+([\^v]) -> ([\^v]) (\S+):(\S+)( disabled)?", line)
        if re.fullmatch(r"\S+ -> \S+ \S+.*", line):
            found.append(Edge("", "", {}))
        elif not found:
            raise StaError(f"report_edges: a line before any edge: {line!r}")
        elif line.strip().startswith("Disabled by "):
            found[-1].disabled = line.strip()[len("Disabled by "):]
        elif line.strip().startswith("Condition: "):
            found[-1].condition = line.strip()[len("Condition: "):]
        elif arc:
            found[-1].arcs[MARKS[arc[1]], MARKS[arc[2]]] = (_number(arc[4], PS, line), bool(arc[5]))
        elif not line.strip().startswith("Mode: "):
            raise StaError(f"report_edges: an unread line: {line!r}")
    return found


def _number(text, scale, line):
    try:
        value = float(text) * scale
    except ValueError:
        raise StaError(f"OpenSTA: not a number {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise StaError(f"OpenSTA: {text!r} in {line!r}")
    return value


def _dcalc(lines, time_unit):
    """[{(in, out): (delay s, slew s, driver waveform slew s)}], one for each edge that report_dcalc printed."""
    found, arc = [], None
    for line in lines:
        if line.startswith("Library: "):
            found.append({})
            arc = None
            continue
        head = re.fullmatch(r"\S+ ([\^v]) -> \S+ ([\^v])", line.strip())
        if head:
            if not found:
                raise StaError(f"report_dcalc: an arc before any edge: {line!r}")
            arc = (MARKS[head[1]], MARKS[head[2]])
            found[-1][arc] = [None, None, None]
            continue
        for index, (label, scale) in enumerate((("Delay = ", time_unit), ("Slew = ", time_unit),
                                                ("Driver waveform slew = ", PS))):
            if line.startswith(label):
                if arc is None:
                    raise StaError(f"report_dcalc: a figure before any arc: {line!r}")
                found[-1][arc][index] = _number(line[len(label):], scale, line)
    for edge in found:
        for arc, values in edge.items():
            if values[0] is None or values[1] is None:
                raise StaError(f"report_dcalc: the arc {arc[0]} to {arc[1]} has no delay or slew")
            edge[arc] = tuple(values)
    return found


def read_log(log, time_unit=NS):
    """(unannotated driver pins, {slew s: Slew}) of a dcalc.tcl log; time_unit: the library's, for report_dcalc."""
    blocks, name, body = [], None, []
    for line in log.splitlines():
        if line.startswith("@"):
            if name is not None:
                blocks.append((name, body))
            name, body = line[1:].split(), []
        elif name is not None:
            body.append(line)
    if name != ["end"]:
        raise StaError("OpenSTA's log has no @end")
    unannotated, slews, current = None, {}, None
    for words, lines in blocks:
        kind, args = words[0], words[1:]
        if kind == "annotation":
            counts = [line for line in lines if line.startswith("Found ")]
            if len(counts) != 2:
                raise StaError("report_parasitic_annotation: no count of unannotated drivers")
            listed = [line.strip() for line in lines if line.startswith(" ")]
            unannotated = listed
        elif kind == "slew":
            current = Slew({}, {}, {})
            slews[_number(args[0], PS, " ".join(words))] = current
        elif current is None:
            raise StaError(f"OpenSTA's log: @{' '.join(words)} before any slew")
        elif kind == "edges":
            current.cells[tuple(args)] = [(edge, None) for edge in _edges(lines)]
        elif kind == "dcalc":
            edges = current.cells.get(tuple(args))
            printed = _dcalc(lines, time_unit)
            if edges is None or len(printed) != len(edges):
                raise StaError(f"report_dcalc from {args[0]} to {args[1]} printed {len(printed)} edges, report_edges "
                               f"{0 if edges is None else len(edges)}")
            current.cells[tuple(args)] = [(edge, arcs) for (edge, _), arcs in zip(edges, printed)]
        elif kind == "wire":
            current.wires[tuple(args)] = _edges(lines)
        elif kind == "carried":
            if len(args) != 3:
                raise StaError(f"OpenSTA's log: a garbled carried slew: {' '.join(words)}")
            current.carried[args[0]] = {"rise": _number(args[1], PS, " ".join(words)),
                                        "fall": _number(args[2], PS, " ".join(words))}
    if unannotated is None:
        raise StaError("OpenSTA's log has no report_parasitic_annotation")
    return unannotated, slews


def cell_arc(found, arc, in_edge, out_edge):
    """(delay s, driver waveform slew s) of the one enabled edge and arc from in_edge to out_edge; none or two fail."""
    if arc not in found.cells:
        raise StaError(f"no report of the cell arc {arc[0]} to {arc[1]}")
    enabled = []
    for edge, figures in found.cells[arc]:
        delay = edge.arcs.get((in_edge, out_edge))
        if edge.disabled or delay is None or delay[1]:
            continue
        if figures is None or (in_edge, out_edge) not in figures:
            raise StaError(f"report_dcalc gave no {in_edge} to {out_edge} arc from {arc[0]} to {arc[1]}")
        calc, _, waveform = figures[in_edge, out_edge]
        # The two reports print one delay, in two units.
        if abs(calc - delay[0]) > 2e-15:
            raise StaError(f"{arc[0]} to {arc[1]}: report_dcalc gives {calc / PS:.6f} ps, report_edges "
                           f"{delay[0] / PS:.6f} ps")
        enabled.append((calc, waveform, edge.condition))
    if len(enabled) != 1:
        raise StaError(f"{len(enabled)} enabled arcs from {arc[0]} {in_edge} to {arc[1]} {out_edge}: "
                       f"{', '.join(item[2] or 'default' for item in enabled) or 'no path'}")
    return enabled[0][:2]


def wire_arc(found, arc, edge):
    """The max delay (s) of a wire arc on one edge."""
    edges = found.wires.get(arc)
    if not edges or len(edges) != 1 or (edge, edge) not in edges[0].arcs:
        raise StaError(f"no single {edge} wire arc from {arc[0]} to {arc[1]}")
    return edges[0].arcs[edge, edge][0]


# PATHS

@dataclasses.dataclass
class Path_:
    """A whole path from the case's input to one sink: its cell arcs [(from, to, in edge, out edge)] and wire arcs
    [(from, to, edge)] in order, and its driver pins."""

    sink: str
    cells: list
    wires: list
    drivers: list


def paths(stage_list, cells):
    """{sink node: Path_} of a case's stages at one input edge (playback.stages), through its repeaters. A
    three-state output tied off is a load of the net but no load pin in OpenSTA, so no path ends there."""
    found, edge_in = {}, {}
    first = stage_list[0]
    for stage in stage_list:
        if stage.above is None:
            before = Path_("", [], [("in", pin_path(f"{first.driver.split(':')[0]}:{first.pin}"), None)], [])
            in_edge = None
        else:
            before = found[stage.above]
            in_edge = edge_in[stage.above]
        instance = stage.driver.split(":")[0]
        source = pin_path(f"{instance}:{stage.pin}")
        output = pin_path(stage.driver)
        for node, (cell, pin) in stage.sinks.items():
            if pin == cells[cell].output:
                continue
            found[node] = Path_(node, before.cells + [(source, output, in_edge, stage.edge)],
                                before.wires + [(output, pin_path(node), stage.edge)], before.drivers + [output])
            edge_in[node] = stage.edge
    return found


def timed(found, path, in_edge):
    """(cell delay s, wire delay s, [(carried slew s, arc's own slew s)] of each driver pin) of a path at one slew."""
    cells = wires = 0.0
    slews = []
    edge = in_edge
    wires += wire_arc(found, path.wires[0][:2], in_edge)
    for (source, output, _, out_edge), (_, sink, _) in zip(path.cells, path.wires[1:]):
        delay, own = cell_arc(found, (source, output), edge, out_edge)
        cells += delay
        carried = found.carried.get(output)
        if carried is None:
            raise StaError(f"no carried slew of {output}")
        slews.append((carried[out_edge], own))
        wires += wire_arc(found, (output, sink), out_edge)
        edge = out_edge
    return cells, wires, slews


# BENCH

def case_script(case, corner, way, build, stage_lists, cells):
    """The OpenSTA script of one case, corner and way at the playback's slews, every arc of both input edges."""
    cell_arcs, wire_arcs, driver_pins = {}, {}, {}
    for stage_list in stage_lists:
        for path in paths(stage_list, cells).values():
            wire_arcs.update(dict.fromkeys(arc[:2] for arc in path.wires))
            cell_arcs.update(dict.fromkeys(arc[:2] for arc in path.cells))
            driver_pins.update(dict.fromkeys(path.drivers))
    parasitics = Path(build) / "reduced" / corner / f"{case.name}.{way}"
    library = Path(build) / "lib" / f"cerise_{corner}.lib"
    for needed in (parasitics, library):
        if not needed.is_file():
            raise StaError(f"{needed} is missing")
    return script_text(library.resolve(), case.verilog_path.resolve(), case.name, parasitics.resolve(), way,
                       playback.SLEWS, list(cell_arcs), list(wire_arcs), list(driver_pins))


def kind_of(way, net_edges):
    if way == "tcl":
        return "tcl"
    return "spef_rising" if all(edge == "rise" for edge in net_edges) else "spef_falling"


def rows_of(run, way, found, corner_name, cells):
    """The path rows of one reference run (playback.Run) and OpenSTA's report at its slew."""
    rows = []
    first = run.stages[0]
    for node, path in sorted(paths(run.stages, cells).items()):
        reference_time = run.playback.delays.get(node)
        if reference_time is None:
            raise StaError(f"case {run.case.name}: the reference run has no delay of sink {node}")
        try:
            cells, wires, slews = timed(found, path, run.in_edge)
        except StaError as error:
            raise StaError(f"case {run.case.name} at {corner_name} ({way}, input {run.in_edge}, "
                           f"{run.slew / PS:.4g} ps), sink {node}: {error}") from None
        net_edges = [arc[2] for arc in path.wires[1:]]
        model = cells + wires
        rows.append({"case": run.case.name, "class": run.case.kind, "corner": corner_name,
                     "kind": kind_of(way, net_edges), "driver": first.cell,
                     "arc": " ".join(part for part in (first.pin, first.sense, first.when) if part),
                     "input_edge": run.in_edge, "net_edges": net_edges, "input_slew": run.slew, "sink": node,
                     "stages": len(path.cells), "t50_reference": reference_time, "sta": model,
                     "error": (model - reference_time) / reference_time, "cell": cells, "wire": wires,
                     "slews": slews})
    return rows


def time_cases(runs, corner_name, build, cells, unannotated_allowed):
    """Every path row of the runs, OpenSTA run once for each case and way."""
    rows = []
    by_case = {}
    for run in runs:
        by_case.setdefault(run.case.name, []).append(run)
    with tempfile.TemporaryDirectory() as folder:
        for name, case_runs in by_case.items():
            case = case_runs[0].case
            stage_lists = list({run.in_edge: run.stages for run in case_runs}.values())
            for way in WAYS:
                log = run_sta(case_script(case, corner_name, way, build, stage_lists, cells), folder)
                unannotated, slews = read_log(log)
                stray = sorted(set(unannotated) - unannotated_allowed(case))
                if stray:
                    raise StaError(f"case {name} at {corner_name} ({way}): OpenSTA has no parasitics for the net of "
                                   f"{', '.join(stray)}")
                for run in case_runs:
                    found = [value for slew, value in slews.items() if abs(slew - run.slew) <= 1e-3 * PS]
                    if len(found) != 1:
                        raise StaError(f"case {name} ({way}): OpenSTA's log has no block at {run.slew / PS:.4g} ps")
                    rows += rows_of(run, way, found[0], corner_name, cells)
    return rows


def linked(cases, library, corner_name, out, pending_path):
    """The cases whose every cell the corner's library holds. A case that needs a cell the library leaves out is
    printed and passed over while the cell's row stands on pending_path; otherwise it fails."""
    try:
        held = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", Path(library).read_text(), re.M))
    except OSError as error:
        raise StaError(f"{library}: cannot be read: {error.strerror}") from None
    kept = []
    for case in cases:
        missing = sorted({cell for cell, _ in case.netlist.instances.values()} - held)
        if not missing:
            kept.append(case)
            continue
        for cell in missing:
            key = f"cerise:liberty:{cell}/{corner_name}/present"
            try:
                listed = pending_path is not None and pendingmod.listed(key, pending_path)
            except pendingmod.PendingError as error:
                raise StaError(str(error)) from None
            if not listed:
                raise StaError(f"case {case.name} needs {cell}, which {library} does not hold and {key} does not list")
        out(f"# not timed: case {case.name} needs {', '.join(missing)}, left out of the library at {corner_name} "
            f"and listed")
    if not kept:
        raise StaError(f"no case can be timed at {corner_name}")
    return kept


def unannotated_allowed(cells):
    """The driver pins that may stand unannotated: the input port and the outputs of sink cells, whose nets the
    case's SPEF does not hold."""
    def allowed(case):
        modelled = {pin_path(net.driver) for net in case.read.nets.values()}
        found = {"in"}
        for instance, (cell, _) in case.netlist.instances.items():
            output = f"{instance}/{cells[cell].output}"
            if output not in modelled:
                found.add(output)
        return found
    return allowed


# FIGURES

def worst(rows):
    """The row of greatest |error|; of equal ones the first. No row is an error."""
    return tables.worst(rows, lambda row: abs(row["error"]), StaError)


def group_name(row):
    pin, sense = row["arc"].split()[:2]
    return (f"{row['driver']}_{pin}_{sense}_in_{row['input_edge']}_{row['input_slew'] / PS:.4g}ps_"
            f"{row['class']}").replace(".", "p")


def report(rows, corner_name, out=print):
    """Print each kind's and group's worst and median |error|, the ten worst paths and the slews OpenSTA carries.
    Returns {kind: worst |error|} of the kinds that have paths; both gated kinds must."""
    for kind in GATED:
        if not any(row["kind"] == kind for row in rows):
            raise StaError(f"no {kind} path was timed at {corner_name}")
    out(f"# sta at {corner_name}: {len(rows)} paths; error = (OpenSTA's cell and wire arcs summed along the path - "
        f"t50 transistor) / t50 transistor, from the driver input's 50 %")
    figures = {}
    for kind in KINDS:
        members = [row for row in rows if row["kind"] == kind]
        if not members:
            out(f"# {kind}: no path")
            continue
        groups = {}
        for row in members:
            groups.setdefault(group_name(row), []).append(row)
        for name in sorted(groups):
            top = worst(groups[name])
            out(f"worst_pct_{kind}_{name} = {100 * abs(top['error']):.4f}")
            out(f"median_pct_{kind}_{name} = {100 * statistics.median(abs(row['error']) for row in groups[name]):.4f}")
        if kind == "spef_falling":
            out(f"# spef_falling is not gated: {SPEF_FALLING}")
        top = worst(members)
        figures[kind] = abs(top["error"])
        out(f"# {kind}: {len(members)} paths, worst {top['case']} {top['sink']} input {top['input_edge']} "
            f"{top['input_slew'] / PS:.4g} ps {100 * top['error']:+.3f} %")
        out(f"median_pct_{kind} = {100 * statistics.median(abs(row['error']) for row in members):.4f}")
        out(f"worst_pct_{kind} = {100 * figures[kind]:.4f}")
    # The SPEF's rising paths time as the Tcl's do, so the Tcl's ten worst stand for both.
    for row in sorted((row for row in rows if row["kind"] == "tcl"), key=lambda row: -abs(row["error"]))[:10]:
        out(f"# worst Tcl path: {row['case']} {row['sink']} input {row['input_edge']} "
            f"{row['input_slew'] / PS:.4g} ps: {row['sta'] / PS:.3f} ps against {row['t50_reference'] / PS:.3f} ps "
            f"({100 * row['error']:+.3f} %)")
    apart = [row for row in rows if row["kind"] == "tcl" and any(abs(carried - own) > 0.01 * own
                                                                  for carried, own in row["slews"])]
    out(f"# slew OpenSTA carries at a driver pin more than 1 % from its enabled arc's own (design review R32): "
        f"{len(apart)} of {sum(row['kind'] == 'tcl' for row in rows)} Tcl paths")
    for row in sorted(apart, key=lambda row: -max(carried / own for carried, own in row["slews"]))[:5]:
        pairs = ", ".join(f"{carried / PS:.2f} against {own / PS:.2f} ps" for carried, own in row["slews"])
        out(f"# carried slew: {row['case']} {row['sink']} input {row['input_edge']} {row['input_slew'] / PS:.4g} ps: "
            f"{pairs}")
    gated = max(figures[kind] for kind in GATED)
    out(f"worst_pct = {100 * gated:.4f}")
    return figures


def write_rows(path, rows):
    lines = []
    for row in rows:
        slews = row["slews"] + [(math.nan, math.nan)] * (2 - len(row["slews"]))
        lines.append([row["case"], row["class"], row["corner"], row["kind"], row["driver"], row["arc"],
                      row["input_edge"], " ".join(row["net_edges"]), f"{row['input_slew'] / PS:.6g}", row["sink"],
                      row["stages"], f"{row['t50_reference'] / PS:.6f}", f"{row['sta'] / PS:.6f}",
                      f"{100 * row['error']:.6f}", f"{row['cell'] / PS:.6f}", f"{row['wire'] / PS:.6f}",
                      *("" if math.isnan(value) else f"{value / PS:.6f}" for pair in slews for value in pair)])
    tables.write_csv(path, COLUMNS, lines)


def bench(corner_name, build="build", recipes=Path("tests/cases/recipes.toml"), cases_dir=Path("tests/cases"),
          out=print, workers=None, pending_path="signoff/pending"):
    """`cerise prove sta`: every case at a corner, against playback's reference runs (the cache serves them);
    writes build/prove/sta/<corner>.csv and prints the figures."""
    corner = kitmod.corner(corner_name)
    kit = kitmod.kit()
    cells = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))
    cases = playback.load_cases(recipes, cases_dir, cells)
    cases = linked(cases, Path(build) / "lib" / f"cerise_{corner_name}.lib", corner_name, out, pending_path)
    with pool.Pool(kit, build=build, workers=workers) as runner:
        try:
            runs = playback.reference_runs(runner.run, kit, corner, cells, cases)
        except playback.PlaybackError as error:
            raise StaError(str(error)) from None
    for case in cases:
        for stage in playback.stages(case, cells, "rise"):
            for node, (cell, pin) in sorted(stage.sinks.items()):
                if pin == cells[cell].output:
                    out(f"# no path: case {case.name}, {node} is a three-state output tied off, a load of its net "
                        f"but no load pin in OpenSTA")
    rows = time_cases(runs, corner_name, build, cells, unannotated_allowed(cells))
    write_rows(Path(build) / "prove" / "sta" / f"{corner_name}.csv", rows)
    return report(rows, corner_name, out)
