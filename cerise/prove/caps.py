import math
import statistics
from pathlib import Path

from .. import kit as kitmod, liberty, logic, reduce as reducemod
from ..spice import pool
from ..units import FF, PS
from . import playback, tables

# The specification's bound on capacitance, each class.
BOUND = 0.3e-15  # F
PIN_CLASSES = ("data", "select", "enable", "three_state_output")
CLASSES = (*PIN_CLASSES, "net_total")
# Over the swing against Liberty's capacitance; to the pin's own 50 % against the timing capacitance at its slew.
KINDS = ("full", "timing")
COLUMNS = ["case", "corner", "class", "kind", "input_edge", "input_slew_ps", "item", "cell", "edge", "slew_ps",
           "measured_ff", "model_ff", "error_ff"]


class CapsError(Exception):
    """A capacitance that cannot be judged: a missing model, charge or run."""


# ROWS

def rows_of(run, cells, files, corner, library):
    """The rows of one reference run (playback.Run): each sink pin over the swing and to its 50 %, each net's total.

    A pin's measured capacitance is its charge over the swing divided by vdd, or to its own 50 % divided by
    vdd / 2; a net's is the charge its driver delivers over the swing divided by vdd. A pin's capacitance is the
    corner's Liberty's (library, a liberty.KitLibrary); its timing capacitances are the driver file's. The model's
    net total is
    y1 over the swing: the pi that playback and `cerise reduce` build (playback.net_models), with each sink pin
    at its full-swing capacitance of the net's edge (the driver file's rise_ or fall_capacitance), since
    Liberty's capacitance, their mean, is a pin's figure. A full row also carries that edge's figure
    ("edge_model"), printed beside.
    """
    found = []
    base = {"case": run.case.name, "corner": corner.name, "input_edge": run.in_edge, "input_slew": run.slew}
    charges, net_charges = run.playback.charges, run.playback.net_charges
    swing_caps = {}
    for stage in run.stages:
        net = run.case.read.nets[stage.net]
        ports = [node for node in net.sinks if net.pins[node].port]
        if ports:
            raise CapsError(f"case {run.case.name}: port {ports[0]} on net {stage.net} carries the deck's load, so its "
                            f"total is not the pins' and the wires'")
        for node, (cell, pin) in sorted(stage.sinks.items()):
            if node not in charges:
                raise CapsError(f"case {run.case.name} at {corner.name}: the reference run has no charge of {node}")
            kind = cells[cell].pins[pin]["class"]
            if kind not in PIN_CLASSES:
                raise CapsError(f"case {run.case.name}: {cell} {pin} has the pin class {kind!r}")
            file = files[cell]
            try:
                full = library.pin_capacitance(cell, pin)
                swing_caps[node] = file.pins[pin][f"{stage.edge}_capacitance"]
                timing = file.timing_cap(pin, stage.edge, run.playback.slews[node])
            except liberty.LibertyError as error:
                raise CapsError(f"case {run.case.name}: {error}") from None
            except (KeyError, ValueError) as error:
                raise CapsError(f"case {run.case.name}: {file.path} has no capacitance of {pin}: {error}") from None
            half, swing = charges[node]
            item = {**base, "class": kind, "item": node, "cell": cell, "edge": stage.edge,
                    "slew": run.playback.slews[node]}
            found.append({**item, "kind": "full", "measured": swing / corner.vdd, "model": full,
                          "edge_model": swing_caps[node]})
            found.append({**item, "kind": "timing", "measured": half / (corner.vdd / 2), "model": timing})
    try:
        pis, _ = playback.net_models(run.case, cells, swing_caps)
    except playback.PlaybackError as error:
        raise CapsError(str(error)) from None
    for stage in run.stages:
        if stage.net not in net_charges:
            raise CapsError(f"case {run.case.name} at {corner.name}: the reference run has no charge into {stage.net}")
        pi = pis[stage.net]
        found.append({**base, "class": "net_total", "kind": "full", "item": stage.net, "cell": stage.cell,
                      "edge": stage.edge, "slew": math.nan, "measured": net_charges[stage.net] / corner.vdd,
                      "model": pi.near + pi.far})
    for row in found:
        row["error"] = row["model"] - row["measured"]
        if not all(math.isfinite(row[key]) for key in ("measured", "model")) or row["measured"] <= 0:
            raise CapsError(f"case {row['case']} at {corner.name}: {row['item']} has a {row['kind']} capacitance of "
                            f"{row['measured']!r} F measured against {row['model']!r} F")
    return found


# FIGURES

def largest(rows):
    """The row of greatest |error|; of equal ones the first. No row is an error."""
    return tables.worst(rows, lambda row: abs(row["error"]), CapsError)


def report(rows, corner_name, out=print):
    """Print each class's largest and median |error| in fF, over the swing and to 50 %, and the gated largest.
    Returns the gated figure (F). Every class must have rows."""
    out(f"# caps at {corner_name}: {len(rows)} figures; error = model - measured in the transistor-level run, fF")
    for kind in CLASSES:
        members = [row for row in rows if row["class"] == kind]
        if not members:
            raise CapsError(f"no {kind} capacitance was measured at {corner_name}")
        for what in KINDS:
            chosen = [row for row in members if row["kind"] == what]
            if not chosen:
                continue
            top = largest(chosen)
            out(f"# {kind} {what}: {len(chosen)} figures, largest {top['case']} {top['item']} ({top['cell']}, "
                f"{top['edge']}, input {top['input_edge']} {top['input_slew'] / PS:.4g} ps): {top['model'] / FF:.3f} "
                f"against {top['measured'] / FF:.3f} fF")
            out(f"largest_ff_{kind}_{what} = {abs(top['error']) / FF:.4f}")
            out(f"median_ff_{kind}_{what} = {statistics.median(abs(row['error']) for row in chosen) / FF:.4f}")
            if what == "full" and kind != "net_total":
                # Against capacitance, the mean of the edges, a pin's error is at least half their difference.
                own = largest([dict(row, error=row["edge_model"] - row["measured"]) for row in chosen])
                out(f"# {kind} full against each edge's own capacitance (not gated): largest {own['case']} "
                    f"{own['item']} {own['error'] / FF:+.3f} fF")
    top = largest(rows)
    out(f"largest_ff = {abs(top['error']) / FF:.4f}")
    return abs(top["error"])


def write_rows(path, rows):
    tables.write_csv(path, COLUMNS, [[
        row["case"], row["corner"], row["class"], row["kind"], row["input_edge"], f"{row['input_slew'] / PS:.6g}",
        row["item"], row["cell"], row["edge"], "" if math.isnan(row["slew"]) else f"{row['slew'] / PS:.6f}",
        f"{row['measured'] / FF:.6f}", f"{row['model'] / FF:.6f}", f"{row['error'] / FF:.6f}"] for row in rows])


def bench(corner_name, build="build", recipes=Path("tests/cases/recipes.toml"), cases_dir=Path("tests/cases"),
          out=print, workers=None):
    """`cerise prove caps`: every case at a corner, in playback's reference runs (the cache serves them), against
    build/lib/cerise_<corner>.lib and the driver files; writes build/prove/caps/<corner>.csv and prints the figures."""
    corner = kitmod.corner(corner_name)
    kit = kitmod.kit()
    cells = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))
    files = reducemod.driver_files(Path(build) / "drivers", corner_name, cells)
    cases = playback.load_cases(recipes, cases_dir, cells)
    with pool.Pool(kit, build=build, workers=workers) as runner:
        try:
            runs = playback.reference_runs(runner.run, kit, corner, cells, cases)
        except playback.PlaybackError as error:
            raise CapsError(str(error)) from None
    try:
        library = liberty.KitLibrary(Path(build) / "lib" / f"cerise_{corner_name}.lib")
    except liberty.LibertyError as error:
        raise CapsError(str(error)) from None
    rows = [row for run in runs for row in rows_of(run, cells, files, corner, library)]
    write_rows(Path(build) / "prove" / "caps" / f"{corner_name}.csv", rows)
    return report(rows, corner_name, out)
