import json
import math
import tomllib
from pathlib import Path

import numpy as np

from . import characterise, liberty, units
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


def arc_fits(result):
    """The fits of a CellResult's default arcs, one a table slew.

    [(related pin, sense, output edge, [(slew s, d0 s, Rd ohm, rms error s)], (first load F, last load F))]
    """
    found = []
    for group in result.groups:
        if group.when or group.timing_type != "combinational":
            continue
        for edge, table in group.delay.items():
            rows = [(slew, *fit(result.loads, table[index])) for index, slew in enumerate(result.slews)]
            found.append((group.related, group.sense, edge, rows, (result.loads[0], result.loads[-1])))
    return found


# DRIVER FILES

def _numbers(values, scale):
    return "[" + ", ".join(f"{value / scale:.8g}" for value in values) + "]"


def file_text(cell, corner, caps, fits, slews, reference_slew, generator, note="", left_out_cell="", left_out=()):
    """A driver file: unit header, each input's sink capacitance, each default arc's fits per slew.

    left_out_cell: the measured error of a cell left out of the corner's library; left_out:
    [(related pin, sense, measured error)] of its arcs left out. Neither has a driver model.
    """
    lines = [f"# Generated by {generator}; do not edit.",
             "# Driver model d(C) = intrinsic + resistance * C, fitted on the NLDM table's loads at each input slew.",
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
                  f"fall_capacitance = {values['fall_capacitance'] / PF:.8g}", ""]
    for pin, sense, edge, rows, load_range in fits:
        lines += ["[[arcs]]", f'related_pin = "{pin}"', f'timing_sense = "{sense}"', 'timing_type = "combinational"',
                  f'edge = "{edge}"', f"load_range = {_numbers(load_range, PF)}",
                  f"input_slews = {_numbers([row[0] for row in rows], NS)}",
                  f"intrinsic_{edge} = {_numbers([row[1] for row in rows], NS)}",
                  f"{edge}_resistance = {_numbers([row[2] for row in rows], KOHM)}",
                  f"rms_error = {_numbers([row[3] for row in rows], NS)}", ""]
    for pin, sense, error in left_out:
        # A three-state group is named by its timing_type, an arc of the output by its sense.
        key = "timing_type" if sense.startswith("three_state_") else "timing_sense"
        lines += ["[[left_out]]", f'related_pin = "{pin}"', f'{key} = "{sense}"', f"error = {json.dumps(error)}", ""]
    return "\n".join(lines)


# The units that a driver file may give, to their SI size.
UNITS = {"time_unit": {f"1{name}": units.TIME[name] for name in ("ns", "ps", "s")},
         "capacitive_load_unit": {f"1{name}": units.CAPACITANCE[name.lower()] for name in ("pF", "fF", "F")},
         "resistance_unit": {f"1{name}": units.RESISTANCE[name] for name in ("kohm", "ohm")}}


class Driver:
    """A read driver file, in SI: pins {pin: {capacitance...: F}}, arcs [(pin, sense, edge, slews s, d0 s, Rd ohm)].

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
        try:
            self.path, self.cell, self.corner = path, str(data["cell"]), str(data["corner"])
            self.pins = {pin: {key: value * scale["capacitive_load_unit"] for key, value in entry.items()
                               if key.endswith("capacitance")}
                         for pin, entry in data.get("pins", {}).items()}
            self.arcs, self.load_ranges = [], {}
            for entry in data.get("arcs", []):
                edge = entry["edge"]
                self.load_ranges[entry["related_pin"], entry["timing_sense"], edge] = tuple(
                    value * scale["capacitive_load_unit"] for value in entry["load_range"])
                self.arcs.append((entry["related_pin"], entry["timing_sense"], edge,
                                  [value * scale["time_unit"] for value in entry["input_slews"]],
                                  [value * scale["time_unit"] for value in entry[f"intrinsic_{edge}"]],
                                  [value * scale["resistance_unit"] for value in entry[f"{edge}_resistance"]]))
            self.reference_slew = data.get("reference_slew", math.nan) * scale["time_unit"]
            self.left_out_cell = str(data.get("left_out_cell", ""))
            self.left_out = {(entry["related_pin"], entry.get("timing_type", entry.get("timing_sense"))): str(entry["error"])
                             for entry in data.get("left_out", [])}
            if any(sense is None for _, sense in self.left_out):
                raise KeyError("left_out entry with neither timing_sense nor timing_type")
        except (KeyError, TypeError, AttributeError) as error:
            raise FitError(f"{path}: garbled driver file: {type(error).__name__} {error}") from None

    def model(self, pin, sense, edge, slew=None):
        """(Rd in ohm, d0 in s) of an arc and output edge at slew (default: the reference slew)."""
        slew = self.reference_slew if slew is None else slew
        for related, arc_sense, arc_edge, slews, d0s, rds in self.arcs:
            if (related, arc_sense, arc_edge) == (pin, sense, edge):
                return at_slew(slews, rds, slew), at_slew(slews, d0s, slew)
        raise FitError(f"{self.path}: no driver model for {pin} {sense} output {edge}")

    def cap(self, pin, edge=None):
        """A sink pin's capacitance in F: rise_ or fall_capacitance for an edge, else capacitance."""
        if pin not in self.pins:
            raise FitError(f"{self.path}: no pin {pin}")
        return self.pins[pin][f"{edge}_capacitance" if edge else "capacitance"]


# CORNER FILES

def write_drivers(runner, kit, corner, table, stored, areas, folder):
    """<folder>/<corner>/<cell>.toml for all six cells, and the corner's linear library.

    A characterised cell gets its sink capacitances and driver fits; a cell left out or not built
    gets its sink capacitances only, and the file says why.
    """
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for name, cell in table.items():
        result = stored.get(name)
        gone, arcs_gone = "", []
        if isinstance(result, characterise.CellResult):
            caps, fits, slews, note, arcs_gone = result.caps, arc_fits(result), result.slews, "", result.left_out
        else:
            caps = characterise.pin_caps(runner.run, kit, corner, cell, characterise.LIGHTEST)
            fits, slews = [], ()
            note = (f"sink capacitances only: left out of the library at {corner.name}" if result
                    else "sink capacitances only: the cell is not characterised yet, so it has no driver model")
            gone = result.error if result else ""
        text = file_text(cell, corner, caps, fits, slews, characterise.REFERENCE_SLEW, GENERATOR, note, gone, arcs_gone)
        (folder / f"{name}.toml").write_text(text)
    files = {name: Driver(folder / f"{name}.toml") for name in table}
    name = f"cerise_{corner.name}_linear"
    (folder.parent / f"{name}.lib").write_text(liberty.linear_library_text(name, corner, list(table.values()), files, areas,
                                                                          GENERATOR))
