import dataclasses
import json
import math
import tomllib
from pathlib import Path

import numpy as np

from . import characterise, liberty, logic, units
from .model import math as mathmod, tree
from .units import FF, KOHM, NS, PF, PS

GENERATOR = "`cerise characterise` (cerise/characterise.py, cerise/drivers.py)"
AGREE = 1e-9  # relative


# FITS

class FitError(ValueError):
    """A sweep that cannot give a line: fewer than two distinct loads, or values that are no numbers."""


def _check(loads, delays):
    loads, delays = np.asarray(loads, float), np.asarray(delays, float)
    if loads.shape != delays.shape or loads.ndim != 1:
        raise FitError("loads and delays must be two lists of the same length")
    if not (np.isfinite(loads).all() and np.isfinite(delays).all()):
        raise FitError("a load or delay is no number")
    if len(np.unique(loads)) < 2:
        raise FitError(f"a line needs at least two distinct loads; the sweep has {len(np.unique(loads))}")
    return loads, delays


def fit_float(loads, delays):
    """(d0 in s, Rd in ohm, rms error in s) by least squares with numpy."""
    loads, delays = _check(loads, delays)
    matrix = np.column_stack([np.ones_like(loads), loads])
    (d0, rd), *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    rms = float(np.sqrt(np.mean((d0 + rd * loads - delays) ** 2)))
    return float(d0), float(rd), rms


def fit_symbolic(loads, delays):
    """(d0 in s, Rd in ohm, rms error in s): the tree OutPin(Rd, d0) -> Wire(0, 0) -> InPin(C) in sympy, back-solved.

    The tree's stage Elmore at the InPin is an expression in Rd, d0 and C. The sum of its
    squared misses over the sweep is minimised by the normal equations d/dRd = d/dd0 = 0,
    solved exactly over Rationals of the given floats.
    """
    import sympy
    loads, delays = _check(loads, delays)
    rd, d0, load = sympy.symbols("Rd d0 C")
    symbolic = mathmod.SymbolicMath()
    root = tree.OutPin(rd, d0, name="out")
    sink = root.set_sink(tree.Wire(0, 0)).add_child(tree.InPin(load, name="in"))
    stage, _ = tree.analyse(root, symbolic)[sink]
    # In ps, fF and kohm the exact arithmetic works on numbers near one: Rd * C in kohm * fF is ps.
    # Normal equations: for each unknown u, the sum over the sweep of (d stage / d u) * (stage - d) is 0.
    points = [(sympy.Rational(repr(float(c) / FF)), sympy.Rational(repr(float(d) / PS))) for c, d in zip(loads, delays)]
    equations = [sympy.Add(*[sympy.diff(stage, unknown).subs(load, c) * (stage.subs(load, c) - d) for c, d in points])
                 for unknown in (rd, d0)]
    found = sympy.solve(equations, [rd, d0], dict=True)
    if len(found) != 1:
        raise FitError("the normal equations have no single solution")
    rd_value = float(found[0][rd]) * KOHM
    d0_value = float(found[0][d0]) * PS
    rms = float(np.sqrt(np.mean((d0_value + rd_value * loads - delays) ** 2)))
    return d0_value, rd_value, rms


def agree(name, exact, other, scale):
    """Raise FitError unless other is within AGREE of exact, relative to the larger of |exact| and scale."""
    # Written as "not within" so that a NaN on either side fails.
    if not abs(exact - other) <= AGREE * max(abs(exact), scale):
        raise FitError(f"the float and sympy fits of {name} differ: {other!r} against {exact!r}")


def fit(loads, delays):
    """(d0 in s, Rd in ohm, rms error in s) of d(C) = d0 + Rd C, C in F; Rd is positive when delay grows with load.

    The symbolic fit, after checking that the float fit gives the same d0 and Rd within AGREE (relative).
    """
    d0, rd, rms = fit_symbolic(loads, delays)
    d0_float, rd_float, _ = fit_float(loads, delays)
    agree("d0", d0, d0_float, PS)
    agree("Rd", rd, rd_float, units.OHM)
    return d0, rd, rms


def at_slew(slews, values, slew):
    """values (one a table slew) interpolated linearly at slew (s). A slew outside the table is an error."""
    slews, values = np.asarray(slews, float), np.asarray(values, float)
    if slews.ndim != 1 or slews.shape != values.shape or len(slews) < 2 or np.any(np.diff(slews) <= 0):
        raise FitError("slews must rise strictly, with a value each")
    if not slews[0] <= slew <= slews[-1]:
        raise FitError(f"slew {slew * 1e12:.4g} ps is outside the table's {slews[0] * 1e12:.4g} to {slews[-1] * 1e12:.4g} ps")
    return float(np.interp(slew, slews, values))


def segments(loads, delays):
    """(d0 s, Rd ohm) of each segment between adjacent table loads: exact at the table's points (Design review, R21)."""
    loads, delays = _check(loads, delays)
    if np.any(np.diff(loads) <= 0):
        raise FitError("the table's loads must rise strictly")
    resistance = np.diff(delays) / np.diff(loads)
    return delays[:-1] - resistance * loads[:-1], resistance


@dataclasses.dataclass
class ArcFit:
    """One arc and output edge of a characterised cell, as a driver file holds it.

    rows: [(slew s, d0 s, Rd ohm, rms error s)] of the whole-axis line at each table slew; delay and
    transition: the NLDM tables (slews x loads, s) from which the segments are taken.
    """

    pin: str
    sense: str
    when: str
    edge: str
    rows: list
    loads: tuple
    delay: object
    transition: object

    @property
    def load_range(self):
        return self.loads[0], self.loads[-1]


def arc_fits(result, tied=()):
    """The ArcFits of a CellResult's default arcs, and of the when arc of each tied (pin, side state).

    A tied state whose pin and sense have one side state only is the default arc itself. A tied state
    with no when arc in the result is an error: the result was made without it.
    """
    found, wanted = [], set()
    for pin, levels in tied:
        found_arc = logic.tied_arc(result.cell, pin, levels)
        if found_arc is None:
            raise FitError(f"{result.cell.name}: no arc from {pin} in the tied state {logic.when(dict(levels))}")
        arc, when = found_arc
        if when:
            wanted.add((arc.pin, arc.sense, when))
    held = {(group.related, group.sense, group.when) for group in result.groups}
    missing = sorted(wanted - held)
    if missing:
        raise FitError(f"{result.cell.name}: the stored result has no when arc {missing[0][0]} {missing[0][2]}, which a "
                       f"case ties; characterise the cell again")
    for group in result.groups:
        if group.timing_type != "combinational" or (group.when and (group.related, group.sense, group.when) not in wanted):
            continue
        for edge, table in group.delay.items():
            rows = [(slew, *fit(result.loads, table[index])) for index, slew in enumerate(result.slews)]
            found.append(ArcFit(group.related, group.sense, group.when, edge, rows, tuple(result.loads),
                                np.asarray(table, float), np.asarray(group.transition[edge], float)))
    return found


# DRIVER FILES

def _numbers(values, scale):
    return "[" + ", ".join(f"{value / scale:.8g}" for value in values) + "]"


def _matrix(rows, scale):
    return "[" + ", ".join(_numbers(row, scale) for row in rows) + "]"


def file_text(cell, corner, caps, fits, slews, reference_slew, generator, note="", left_out_cell="", left_out=(), timing=None):
    """A driver file: unit header, each input's sink and timing capacitances, each arc's fits per slew.

    fits: ArcFits, default arcs and tied when arcs. timing: {pin: {'slews', 'rise', 'fall'}} of
    timing_caps. left_out_cell: the measured error of a cell left out of the corner's library;
    left_out: [(related pin, sense, measured error)] of its arcs left out. Neither has a driver model.
    """
    lines = [f"# Generated by {generator}; do not edit.",
             "# Driver model d(C) = intrinsic + resistance * C, fitted on the NLDM table's loads at each input slew,",
             "# over the whole load axis and for each segment between adjacent table loads.",
             f'cell = "{cell.name}"', f'corner = "{corner.name}"',
             'time_unit = "1ns"', 'capacitive_load_unit = "1pF"', 'resistance_unit = "1kohm"']
    if note:
        lines.append(f"note = {json.dumps(note)}")
    if left_out_cell:
        lines.append(f"left_out_cell = {json.dumps(left_out_cell)}")
    if fits:
        lines.append(f"reference_slew = {reference_slew / NS:.8g}")
    if cell.three_state:
        lines.append(f'three_state_arcs = "{cell.three_state} to {cell.output}, enable and disable: no driver model; '
                     f'a disabled output drives nothing, and an enable arc is timed from its Liberty tables"')
    lines.append("")
    for pin, values in caps.items():
        lines += [f"[pins.{pin}]", f'class = "{cell.pins[pin]["class"]}"',
                  f"capacitance = {values['capacitance'] / PF:.8g}",
                  f"rise_capacitance = {values['rise_capacitance'] / PF:.8g}",
                  f"fall_capacitance = {values['fall_capacitance'] / PF:.8g}"]
        if timing:
            # Charge to the pin's own 50 % crossing over vdd / 2, at each input slew of the pin.
            lines += [f"timing_slews = {_numbers(timing[pin]['slews'], NS)}",
                      f"timing_rise_capacitance = {_numbers(timing[pin]['rise'], PF)}",
                      f"timing_fall_capacitance = {_numbers(timing[pin]['fall'], PF)}"]
        lines.append("")
    for arc in fits:
        edge = arc.edge
        starts, slopes = zip(*(segments(arc.loads, row) for row in arc.delay))
        lines += ["[[arcs]]", f'related_pin = "{arc.pin}"', f'timing_sense = "{arc.sense}"', 'timing_type = "combinational"']
        if arc.when:
            lines.append(f'when = "{arc.when}"')
        lines += [f'edge = "{edge}"', f"load_range = {_numbers(arc.load_range, PF)}",
                  f"input_slews = {_numbers([row[0] for row in arc.rows], NS)}",
                  f"intrinsic_{edge} = {_numbers([row[1] for row in arc.rows], NS)}",
                  f"{edge}_resistance = {_numbers([row[2] for row in arc.rows], KOHM)}",
                  f"rms_error = {_numbers([row[3] for row in arc.rows], NS)}",
                  f"segment_loads = {_numbers(arc.loads, PF)}",
                  f"segment_intrinsic_{edge} = {_matrix(starts, NS)}",
                  f"segment_{edge}_resistance = {_matrix(slopes, KOHM)}",
                  f"{edge}_transition = {_matrix(arc.transition, NS)}", ""]
    for pin, sense, error in left_out:
        # A three-state group is named by its timing_type, an arc of the output by its sense.
        key = "timing_type" if sense.startswith("three_state_") else "timing_sense"
        lines += ["[[left_out]]", f'related_pin = "{pin}"', f'{key} = "{sense}"', f"error = {json.dumps(error)}", ""]
    return "\n".join(lines)


# The units that a driver file may give, to their SI size.
UNITS = {"time_unit": {f"1{name}": units.TIME[name] for name in ("ns", "ps", "s")},
         "capacitive_load_unit": {f"1{name}": units.CAPACITANCE[name.lower()] for name in ("pF", "fF", "F")},
         "resistance_unit": {f"1{name}": units.RESISTANCE[name] for name in ("kohm", "ohm")}}


@dataclasses.dataclass
class Table:
    """An arc's NLDM tables in SI: slews (s), loads (F), segment d0 (s) and Rd (ohm), slews x segments, and
    the transition (s), slews x loads."""

    slews: np.ndarray
    loads: np.ndarray
    starts: np.ndarray
    slopes: np.ndarray
    transition: np.ndarray


def _bracket(axis, value, what):
    """(index i, share w) with value = (1 - w) axis[i] + w axis[i + 1]; a value outside the axis is an error."""
    if not axis[0] * (1 - 1e-12) <= value <= axis[-1] * (1 + 1e-12):
        raise FitError(f"{what} {value:.6g} is outside the table's {axis[0]:.6g} to {axis[-1]:.6g}")
    index = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    index = max(index, 0)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


class Driver:
    """A read driver file, in SI: pins {pin: {capacitance...: F}}, arcs [(pin, sense, edge, slews s, d0 s, Rd ohm)]
    of the default arcs, and tables {(pin, sense, edge, when): Table} of every arc, when arcs too.

    load_ranges[(pin, sense, edge)] is the (first, last) load in F of the sweep that the fit saw.
    """

    def __init__(self, path):
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise FitError(f"{path}: cannot be read: {error}") from None
        scale = {}
        for key, table in UNITS.items():
            if data.get(key) not in table:
                raise FitError(f"{path}: {key} is {data.get(key)!r}; expected one of {', '.join(table)}")
            scale[key] = table[data[key]]
        time, cap, ohm = scale["time_unit"], scale["capacitive_load_unit"], scale["resistance_unit"]
        try:
            self.path, self.cell, self.corner = path, str(data["cell"]), str(data["corner"])
            self.pins = {pin: {key: value * cap for key, value in entry.items()
                               if key.endswith("capacitance") and not key.startswith("timing_")}
                         for pin, entry in data.get("pins", {}).items()}
            self.timing = {}
            for pin, entry in data.get("pins", {}).items():
                if "timing_slews" in entry:
                    slews = np.array(entry["timing_slews"], float) * time
                    self.timing[pin] = (slews, {edge: np.array(entry[f"timing_{edge}_capacitance"], float) * cap
                                                for edge in ("rise", "fall")})
                    if any(len(values) != len(slews) for values in self.timing[pin][1].values()) or np.any(np.diff(slews) <= 0):
                        raise ValueError(f"pin {pin}'s timing capacitances do not fit its rising slews")
            self.arcs, self.load_ranges, self.lines, self.tables = [], {}, {}, {}
            for entry in data.get("arcs", []):
                edge, when = entry["edge"], str(entry.get("when", ""))
                key = (entry["related_pin"], entry["timing_sense"], edge)
                slews = [value * time for value in entry["input_slews"]]
                line = (slews, [value * time for value in entry[f"intrinsic_{edge}"]],
                        [value * ohm for value in entry[f"{edge}_resistance"]])
                if (*key, when) in self.lines:
                    raise ValueError(f"a second arc {' '.join(key)} {when!r}")
                self.lines[*key, when] = line
                if not when:
                    self.load_ranges[key] = tuple(value * cap for value in entry["load_range"])
                    self.arcs.append((*key, *line))
                if "segment_loads" in entry:
                    table = Table(np.array(slews), np.array(entry["segment_loads"], float) * cap,
                                  np.array(entry[f"segment_intrinsic_{edge}"], float) * time,
                                  np.array(entry[f"segment_{edge}_resistance"], float) * ohm,
                                  np.array(entry[f"{edge}_transition"], float) * time)
                    shape = (len(table.slews), len(table.loads))
                    if (table.transition.shape != shape or table.starts.shape != (shape[0], shape[1] - 1)
                            or table.slopes.shape != table.starts.shape):
                        raise ValueError(f"the tables of {' '.join(key)} {when!r} are not {shape[0]} slews x {shape[1]} loads")
                    self.tables[*key, when] = table
            self.reference_slew = data.get("reference_slew", math.nan) * time
            self.left_out_cell = str(data.get("left_out_cell", ""))
            self.left_out = {(entry["related_pin"], entry.get("timing_type", entry.get("timing_sense"))): str(entry["error"])
                             for entry in data.get("left_out", [])}
            if any(sense is None for _, sense in self.left_out):
                raise KeyError("left_out entry with neither timing_sense nor timing_type")
        except (KeyError, TypeError, AttributeError, ValueError) as error:
            raise FitError(f"{path}: garbled driver file: {type(error).__name__} {error}") from None

    def model(self, pin, sense, edge, slew=None, when=""):
        """(Rd in ohm, d0 in s) of the whole-axis line of an arc and output edge at slew (default: the reference slew)."""
        slew = self.reference_slew if slew is None else slew
        line = self.lines.get((pin, sense, edge, when))
        if line is None:
            raise FitError(f"{self.path}: no driver model for {pin} {sense} {when + ' ' if when else ''}output {edge}")
        slews, d0s, rds = line
        return at_slew(slews, rds, slew), at_slew(slews, d0s, slew)

    def table(self, pin, sense, edge, when=""):
        found = self.tables.get((pin, sense, edge, when))
        if found is None:
            raise FitError(f"{self.path}: no tables of {pin} {sense} {when + ' ' if when else ''}output {edge}")
        return found

    def delay(self, pin, sense, edge, slew, load, when=""):
        """(delay s, local Rd ohm) at an input slew (s) and load (F): the segment that holds the load, at the
        two table slews around slew, linear between them. Either outside its table is an error."""
        table = self.table(pin, sense, edge, when)
        row, share = _bracket(table.slews, slew, f"{self.cell} {pin}: input slew")
        column, _ = _bracket(table.loads, load, f"{self.cell} {pin}: load")
        # The sum cancels (a term up to 20 times the delay, ff_m40 nand2b_2 B rise at 2507 ps): the driver
        # file's 8 digits keep it within the linear view's 6.
        values = table.starts[row:row + 2, column] + table.slopes[row:row + 2, column] * load
        slopes = table.slopes[row:row + 2, column]
        return (1 - share) * values[0] + share * values[1], (1 - share) * slopes[0] + share * slopes[1]

    def transition(self, pin, sense, edge, slew, load, when=""):
        """The output's 20-80 % time (s) at an input slew (s) and load (F), bilinear in the table."""
        table = self.table(pin, sense, edge, when)
        row, across = _bracket(table.slews, slew, f"{self.cell} {pin}: input slew")
        column, down = _bracket(table.loads, load, f"{self.cell} {pin}: load")
        corners = table.transition[row:row + 2, column:column + 2]
        near = (1 - down) * corners[:, 0] + down * corners[:, 1]
        return (1 - across) * near[0] + across * near[1]

    def transition_slope(self, pin, sense, edge, slew, load, when=""):
        """d(transition) / dC (s / F) of the segment that holds the load, linear between the two table slews."""
        table = self.table(pin, sense, edge, when)
        row, share = _bracket(table.slews, slew, f"{self.cell} {pin}: input slew")
        column, _ = _bracket(table.loads, load, f"{self.cell} {pin}: load")
        rise = np.diff(table.transition[row:row + 2, column:column + 2], axis=1)[:, 0]
        slopes = rise / (table.loads[column + 1] - table.loads[column])
        return (1 - share) * slopes[0] + share * slopes[1]

    def cap(self, pin, edge=None):
        """A sink pin's capacitance in F: rise_ or fall_capacitance for an edge, else capacitance."""
        if pin not in self.pins:
            raise FitError(f"{self.path}: no pin {pin}")
        return self.pins[pin][f"{edge}_capacitance" if edge else "capacitance"]

    def timing_cap(self, pin, edge, slew):
        """A sink pin's timing capacitance in F for its input edge at its input slew (s), linear in slew."""
        if pin not in self.timing:
            raise FitError(f"{self.path}: no timing capacitance of pin {pin}")
        slews, values = self.timing[pin]
        row, share = _bracket(slews, slew, f"{self.cell} {pin}: sink slew")
        return (1 - share) * values[edge][row] + share * values[edge][row + 1]


# CORNER FILES

def write_drivers(runner, kit, corner, table, stored, areas, folder, tied=None, texts=None):
    """<folder>/<corner>/<cell>.toml for every cell of the table, and the corner's linear library.

    A characterised cell gets its sink and timing capacitances and driver fits, the tied states of
    tied {cell: [(pin, side state)]} among them; a cell left out or not built gets its capacitances
    only, and the file says why. texts {cell: text} are files made already, as driver_text makes them.
    """
    tied, texts = tied or {}, texts or {}
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for name, cell in table.items():
        text = texts.get(name) or driver_text(runner, kit, corner, cell, stored.get(name), tied.get(name, ()))
        (folder / f"{name}.toml").write_text(text)
    write_linear(folder.parent, corner, table, areas)


def driver_text(runner, kit, corner, cell, result, tied=()):
    """The driver file of one cell: its fits from a characterise.CellResult, or, for a cell left out
    (outputs.LeftOut) or not built (None), its capacitances alone, measured here."""
    gone, arcs_gone = "", []
    if isinstance(result, characterise.CellResult):
        caps, fits, slews, note, arcs_gone = result.caps, arc_fits(result, tied), result.slews, "", result.left_out
        timing = result.timing_caps
    else:
        caps = characterise.pin_caps(runner.run, kit, corner, cell, characterise.LIGHTEST)
        timing = characterise.timing_caps(runner.run, kit, corner, cell, characterise.LIGHTEST,
                                          characterise.FAST_SLEWS + characterise.slews_for(cell))
        fits, slews = [], ()
        note = (f"sink capacitances only: left out of the library at {corner.name}" if result
                else "sink capacitances only: the cell is not characterised yet, so it has no driver model")
        gone = result.error if result else ""
    return file_text(cell, corner, caps, fits, slews, characterise.REFERENCE_SLEW, GENERATOR, note, gone, arcs_gone, timing)


def write_linear(folder, corner, table, areas):
    """<folder>/cerise_<corner>_linear.lib from the corner's driver files."""
    files = {name: Driver(Path(folder) / corner.name / f"{name}.toml") for name in table}
    name = f"cerise_{corner.name}_linear"
    (Path(folder) / f"{name}.lib").write_text(liberty.linear_library_text(name, corner, list(table.values()), files, areas,
                                                                         GENERATOR))


def leave_out(path, pin, sense, when, edge, error):
    """Take one arc's fits and tables out of a driver file and list it under [[left_out]] with its measured error."""
    path = Path(path)
    blocks = path.read_text().split("\n\n")
    kept = []
    for block in blocks:
        if block.startswith("[[arcs]]"):
            try:
                entry = tomllib.loads(block)["arcs"][0]
            except (tomllib.TOMLDecodeError, KeyError, IndexError) as garbled:
                raise FitError(f"{path}: garbled arc: {garbled}") from None
            if (entry.get("related_pin"), entry.get("timing_sense"), entry.get("when", ""), entry.get("edge")) == (
                    pin, sense, when, edge):
                continue
        kept.append(block)
    if len(kept) != len(blocks) - 1:
        raise FitError(f"{path}: no single arc {pin} {sense} {when + ' ' if when else ''}output {edge} to leave out")
    entry = ["[[left_out]]", f'related_pin = "{pin}"', f'timing_sense = "{sense}"', f"when = {json.dumps(when)}",
             f'edge = "{edge}"', f"error = {json.dumps(error)}", ""]
    text = "\n\n".join(kept).rstrip("\n") + "\n\n" + "\n".join(entry)
    path.write_text(text)
    return Driver(path)
