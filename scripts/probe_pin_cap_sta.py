import csv
import dataclasses
import datetime
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from cerise import cases, characterise, logic
from cerise.formats import verilog
from cerise.liberty import KitLibrary
from cerise.units import FF, OHM, PS

# Run from the repository: PYTHONPATH=. python scripts/probe_pin_cap_sta.py  (after `make run`); it writes reports/probe_pin_cap_sta.txt.
# Does OpenSTA add the sinks' Liberty pin capacitance to a pi? Part one: tree_c's driver arc under a pi
# C_near = X, C_far = 0, set three ways, against the Liberty's own table at X and at X plus the pins.
# Part two: pis whose total lies below the pins (short_b as reduced, and pis set here on tree_c and short_b):
# the load, gate delay and wire delay OpenSTA gives them, and the rule they follow.
ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_27"
CASE = "tree_c"  # its sinks' pins are below its y1
SHORT = "short_b"  # its one sink's pin is above its y1
LIBRARY = Path("build") / "lib" / f"cerise_{CORNER}.lib"
REDUCED = Path("build") / "reduced" / CORNER
REPORT = Path("reports") / "probe_pin_cap_sta.txt"
SLEW = characterise.REFERENCE_SLEW  # s, at the case's input port
SMALL_R = 1.0  # ohm; beside R = 0, in case OpenSTA treats a zero resistance apart
MATCH = 0.005  # part one: a delay matches a table value within this share of it
EXACT = 2e-3 * PS  # part two: report_dcalc prints 1e-6 ns, so a lumped delay equals the table to this
LOAD_MATCH = 1e-3 * FF  # report_checks prints 1e-6 fF
NUMBER = r"-?\d+\.\d+"
WAYS = ("tcl_pi_r_1ohm", "tcl_pi_r_0", "spef_pin_cap_included", "spef_plain")
MARK_ELMORE = 1.0 * PS  # every sink of a pi set here; a wire delay that is not zero shows OpenSTA used it
# Pis set on tree_c: (C_near, R in ohm, C_far), the capacitances as shares of the edge's pins.
VARIANTS = {"half_near": (0.5, 0.0, 0.0), "half_far_r100": (0.02, 100.0, 0.5), "above_r0": (1.01, 0.0, 0.0),
            "below_r0": (0.99, 0.0, 0.0), "above_r100": (0.02, 100.0, 0.99), "below_r100": (0.02, 100.0, 0.97)}
SPEF_VARIANTS = ("half_near", "half_far_r100")  # also written as an *R_NET, which holds the rising edge only
SCALES = {"above": 1.01, "below": 0.99}  # short_b's reduced pi scaled to this share of its pins, R kept


def fail(message):
    sys.exit(f"probe_pin_cap_sta: {message}")


# CASE

@dataclasses.dataclass
class Case:
    name: str
    verilog: Path  # relative to the repository
    top: str
    instance: str
    cell: str
    pin: str
    output: str
    port: str
    ties: dict
    net: str
    sinks: list  # [(sink instance, cell, pin)]


def load_case(name):
    """The case's driver drv: its cell, switching pin, input port, ties, net and sinks."""
    path = Path("tests") / "cases" / f"{name}.v"
    cells = logic.load_cells()
    try:
        netlist = verilog.read(ROOT / path)
    except (OSError, ValueError) as error:
        fail(f"{path} is not read: {error}")
    found = [entry for entry in cases.drivers_of(netlist, cells) if entry[0] == "drv"]
    if len(found) != 1:
        fail(f"{path} has no single driver instance drv")
    instance, cell, pin, ties = found[0]
    pins = netlist.instances[instance][1]
    port, net = pins[pin], pins[cells[cell].output]
    if netlist.ports.get(port) != "I":
        fail(f"{path}: {instance}/{pin} is not driven by an input port")
    sinks = [(other, kind, sink_pin) for other, (kind, connections) in netlist.instances.items() if other != instance
             for sink_pin, value in connections.items() if value == net]
    if not sinks or any(sink_pin not in cells[kind].inputs for _, kind, sink_pin in sinks):
        fail(f"{path}: net {net} has no sinks, or one on a pin that is not an input")
    for word in (instance, net, *(other for other, _, _ in sinks)):
        if not re.fullmatch(r"[A-Za-z_]\w*", word):
            fail(f"{path}: {word!r} would need escaping in SPEF, which this probe does not write")
    return Case(name, path, netlist.module, instance, cell, pin, cells[cell].output, port, ties, net, sinks)


def pi_rows(case):
    """{edge: (y1, C_near, R, C_far)} in F and ohm: the case's reduced pi table for its driver."""
    path = REDUCED / f"{case.name}.pi.csv"
    driver = f"{case.instance}:{case.output}"
    found = {}
    try:
        with open(ROOT / path) as stream:
            for row in csv.DictReader(stream):
                if row["driver"] == driver and row["edge"] in ("rise", "fall"):
                    if row["edge"] in found:
                        fail(f"{path}: two {row['edge']} rows of {driver}")
                    found[row["edge"]] = (float(row["y1_ff"]) * FF, float(row["c_near_ff"]) * FF,
                                          float(row["r_pi_ohm"]) * OHM, float(row["c_far_ff"]) * FF)
    except (OSError, KeyError, ValueError) as error:
        fail(f"{path}: no pi of {driver} ({error})")
    if sorted(found) != ["fall", "rise"]:
        fail(f"{path}: {driver} lacks a rising or a falling pi")
    for edge, (y1, near, resistance, far) in found.items():
        if not (0 < y1 < 1e3 * FF and near >= 0 and far >= 0 and resistance >= 0):
            fail(f"{path}: {edge} pi of {driver} is out of range")
        # The table prints six digits.
        if abs(near + far - y1) > 1e-5 * y1:
            fail(f"{path}: {edge} C_near + C_far is not y1")
    return found


def elmore_rows(case):
    """{(sink as OpenSTA spells it, edge): s}: the case's reduced wire Elmore table."""
    path = REDUCED / f"{case.name}.elmore.csv"
    found = {}
    try:
        with open(ROOT / path) as stream:
            for row in csv.DictReader(stream):
                if row["net"] == case.net:
                    found[row["sink"].replace(":", "/"), row["edge"]] = float(row["wire_elmore_ps"]) * PS
    except (OSError, KeyError, ValueError) as error:
        fail(f"{path}: no Elmore of net {case.net} ({error})")
    wanted = {(f"{other}/{name}", edge) for other, _, name in case.sinks for edge in ("rise", "fall")}
    if set(found) != wanted:
        fail(f"{path}: the sinks of {case.net} are not each given one Elmore an edge")
    return found


def rounded(value):
    """A capacitance in F to the six digits the SPEF writes."""
    return float(f"{value / FF:.6g}") * FF


# LIBERTY

def numbers(group, key):
    """One index or the rows of a values attribute, as lists of floats; anything else fails."""
    texts = group.get(key)
    if texts is None:
        fail(f"{LIBRARY}: a table has no {key}")
    rows = []
    for text in texts if isinstance(texts, list) else [texts]:
        try:
            rows.append([float(item) for item in str(getattr(text, "value", text)).replace("\\\n", "").split(",")])
        except ValueError:
            fail(f"{LIBRARY}: {key} holds a word that is no number")
    return rows


def literals(condition, joiner):
    """The literals of a conjunction, e.g. '!A1&!A2' or '((!A1*!A2))' -> {'!A1', '!A2'}; none for ''."""
    if not condition:
        return set()
    return {word.strip() for word in condition.replace("(", "").replace(")", "").split(joiner)}


def arc_tables(library, cell, pin, ties):
    """{output edge: (slews in library units, loads in library units, delays in library units)} of the one arc
    from pin that OpenSTA times under the ties: the `when` arc of their state, or with no ties the arc with no
    `when`; and its when string ('' for none)."""
    state = {("" if level else "!") + tied for tied, level in ties.items()}
    found = []
    for output in library.cell(cell).get_groups("pin"):
        for timing in output.get_groups("timing"):
            if str(timing.get("related_pin")).strip('"') != pin:
                continue
            if str(timing.get("timing_type") or "combinational") != "combinational":
                continue
            when = timing.get("when")
            if (when is None) == bool(ties):
                continue
            if when is None or literals(str(when).strip('"'), "&") == state:
                found.append(timing)
    if len(found) != 1:
        fail(f"{LIBRARY}: {cell} has {len(found)} arcs from {pin} in the ties' state; one is read")
    tables = {}
    for edge in ("rise", "fall"):
        groups = found[0].get_groups(f"cell_{edge}")
        if len(groups) != 1:
            fail(f"{LIBRARY}: {cell} {pin} arc has {len(groups)} cell_{edge} tables")
        template = library.template(groups[0].args[0] if groups[0].args else None)
        if template not in (None, ["input_net_transition", "total_output_net_capacitance"]):
            fail(f"{LIBRARY}: {cell} table variables {template} are not read here")
        (slews,), (loads,) = numbers(groups[0], "index_1"), numbers(groups[0], "index_2")
        values = np.array(numbers(groups[0], "values"))
        if values.shape != (len(slews), len(loads)) or np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
            fail(f"{LIBRARY}: {cell} {pin} cell_{edge} has garbled axes or values")
        tables[edge] = (np.array(slews), np.array(loads), values)
    when = found[0].get("when")
    return tables, "" if when is None else str(when).strip('"')


def pin_caps(library, sinks):
    """{output edge: F} the sum of the sinks' Liberty rise_ or fall_capacitance."""
    total = {"rise": 0.0, "fall": 0.0}
    for _, cell, name in sinks:
        pins = [group for group in library.cell(cell).get_groups("pin") if str(group.args[0]).strip('"') == name]
        if len(pins) != 1:
            fail(f"{LIBRARY}: {cell} has no single pin {name}")
        for edge in total:
            value = pins[0].get(f"{edge}_capacitance")
            if value is None:
                fail(f"{LIBRARY}: {cell} {name} has no {edge}_capacitance")
            total[edge] += float(value) * library.cap
    return total


def lookup(table, slew, load):
    """Bilinear interpolation as OpenSTA does it, inside the table only; arguments in library units."""
    slews, loads, values = table
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        fail(f"slew {slew} or load {load} lies outside the table")
    i = min(int(np.searchsorted(slews, slew, side="right")) - 1, len(slews) - 2)
    j = min(int(np.searchsorted(loads, load, side="right")) - 1, len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j] + (1 - u) * v * values[i, j + 1]
            + u * v * values[i + 1, j + 1])


def table_delay(library, table, load):
    """s: the Liberty table at the reference slew and a load in F."""
    return lookup(table, SLEW / library.time, load / library.cap) * library.time


# OPENSTA

def spef_text(case, pi, elmore):
    """A reduced SPEF of the case's one net: the pi (C_near, R, C_far) and each sink's wire Elmore."""
    near, resistance, far = pi
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{case.name}"', '*DATE "0"', '*VENDOR "Cerise"', '*PROGRAM "cerise"',
             '*VERSION "0.1"', '*DESIGN_FLOW "PIN_CAP INPUT_ONLY"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
             f"*R_NET {case.net} {(near + far) / FF:.6g}", f"*DRIVER {case.instance}:{case.output}", f"*CELL {case.cell}",
             f"*C2_R1_C1 {near / FF:.6g} {resistance / OHM:.6g} {far / FF:.6g}", "*LOADS"]
    lines += [f"*RC {other}:{name} {elmore / PS:.6g}" for other, _, name in case.sinks]
    return "\n".join(lines + ["*END", ""])


def tcl_lines(case, pis, elmore=None):
    """Tcl that sets the driver's pi of each edge, in SI units, and each sink's Elmore when given."""
    lines = [f"set driver [sta::get_port_pin_error driver {{{case.instance}/{case.output}}}]"]
    lines += [f"sta::set_pi_model_cmd $driver {edge} all {near!r} {resistance / OHM!r} {far!r}"
              for edge, (near, resistance, far) in pis.items()]
    if elmore is not None:
        for other, _, name in case.sinks:
            lines += [f"sta::set_elmore_cmd $driver [sta::get_port_pin_error load {{{other}/{name}}}] {edge} all "
                      f"{elmore!r}" for edge in pis]
    return lines


def sta_script(case, parasitics):
    """The case loaded with the parasitics lines, then the driver arc's edges, report_dcalc and paths, and the
    read-backs of the stored pi, each sink's stored Elmore and its wire delay."""
    driver, source = f"{case.instance}/{case.output}", f"{case.instance}/{case.pin}"
    lines = [f"read_liberty {ROOT / LIBRARY}", f"read_verilog {ROOT / case.verilog}",
             f"link_design -no_black_boxes {case.top}", *parasitics,
             f"set driver [sta::get_port_pin_error driver {{{driver}}}]"]
    # The input transition is in the command's units: set them first.
    lines += ["set_cmd_units -time ps -capacitance fF -digits 6",
              f"set_input_transition {SLEW / PS!r} [get_ports {case.port}]",
              'puts "BEGIN EDGES"', f"report_edges -from {source} -to {driver}", 'puts "END EDGES"',
              'puts "BEGIN DCALC"', f"report_dcalc -from {source} -to {driver} -digits 6", 'puts "END DCALC"']
    for edge in ("rise", "fall"):
        lines += [f'puts "BEGIN PATH {edge}"', f"report_checks -unconstrained -through {source} "
                  f"-{edge}_through {driver} -fields {{capacitance slew}} -digits 6", 'puts "END PATH"',
                  f'puts "READ pi {edge} [sta::find_pi_elmore $driver {edge} max]"']
    for other, _, name in case.sinks:
        load = f"{other}/{name}"
        lines.append(f"set load [sta::get_port_pin_error load {{{load}}}]")
        for edge in ("rise", "fall"):
            lines += [f'puts "READ elmore {load} {edge} [sta::find_elmore $driver $load {edge} max]"',
                      f'puts "READ wire {load} {edge} [get_property [get_timing_edges -from {{{driver}}} '
                      f'-to {{{load}}}] delay_max_{edge}]"']
    return "\n".join(lines) + "\n"


def run_sta(script):
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=300)
    log = done.stdout + done.stderr
    problems = [line for line in log.splitlines() if re.match(r"\s*(Warning|Error)", line)]
    if done.returncode != 0 or problems:
        fail(f"OpenSTA exit {done.returncode} on {script.name}:\n" + "\n".join(problems or log.splitlines()[-20:]))
    return log


def section(log, begin, end="END"):
    found = re.findall(rf"^{re.escape(begin)}\n(.*?)^{end}", log, re.M | re.S)
    if len(found) != 1:
        fail(f"OpenSTA's log has {len(found)} sections {begin!r}")
    return found[0]


def enabled_arc(text, pin, output):
    """(index of the one arc not disabled by constants, its condition's literals, none for no condition, and the
    count of arcs) from report_edges."""
    blocks = re.split(rf"^{re.escape(pin)} -> {re.escape(output)} combinational\n", text, flags=re.M)
    if blocks[0].strip() or len(blocks) < 2:
        fail(f"report_edges gave no {pin} -> {output} arcs:\n{text}")
    enabled = [(index, block) for index, block in enumerate(blocks[1:]) if "Disabled by constant" not in block]
    if len(enabled) != 1:
        fail(f"report_edges shows {len(enabled)} arcs from {pin} enabled; one is expected under the ties")
    condition = re.search(r"^\s*Condition: (.+)$", enabled[0][1], re.M)
    return enabled[0][0], literals(condition[1] if condition else "", "*"), len(blocks) - 1


def dcalc_of(text, index, count, pin, output, library):
    """{output edge: (delay s, table load F, pi used)} of one arc set of report_dcalc, read in the library's units;
    under a pi the table load is its Ceff."""
    sets = re.split(r"^Library: \S+\n", text, flags=re.M)
    if sets[0].strip() or len(sets) - 1 != count:
        fail(f"report_dcalc gave {len(sets) - 1} arc sets; report_edges gave {count}")
    found = {}
    parts = re.split(rf"^{re.escape(pin)} ([\^v]) -> {re.escape(output)} ([\^v])\n", sets[index + 1], flags=re.M)
    for _, mark, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        loads = re.findall(rf"^\|\s+total_output_net_capacitance = ({NUMBER})$", body, re.M)
        delays = re.findall(rf"^Delay = ({NUMBER})$", body, re.M)
        if len(delays) != 1 or not loads:
            fail(f"report_dcalc's {pin} -> {output} {mark} block is not read:\n{body}")
        found["rise" if mark == "^" else "fall"] = (float(delays[0]) * library.time, float(loads[0]) * library.cap,
                                                    re.search(r"^Pi model C2=", body, re.M) is not None)
    if sorted(found) != ["fall", "rise"]:
        fail("report_dcalc did not give both output edges of the enabled arc")
    return found


def path_of(text, edge, case):
    """(delay s, load F) of the driver's output line of one report_checks path; the input slew is checked."""
    row = rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v])\s+"
    inputs = re.findall(row + rf"{re.escape(case.port)} \({re.escape(case.port)}\)$", text, re.M)
    outputs = re.findall(row + rf"{re.escape(case.instance)}/{re.escape(case.output)} \(\S+\)$", text, re.M)
    if len(inputs) != 1 or len(outputs) != 1:
        fail(f"report_checks {edge} gave {len(inputs)} input and {len(outputs)} driver output lines:\n{text}")
    if abs(float(inputs[0][1]) * PS - SLEW) > 1e-6 * SLEW or float(inputs[0][3]) != 0:
        fail(f"the input port's slew is {inputs[0][1]} ps and its arrival {inputs[0][3]} ps; {SLEW / PS:g} ps and 0 were set")
    cap, _, delay, arrival, mark = outputs[0]
    if mark != ("^" if edge == "rise" else "v") or abs(float(delay) - float(arrival)) > 1e-5:
        fail(f"report_checks {edge}: the driver output line is {outputs[0]}")
    return float(delay) * PS, float(cap) * FF


def read_backs(log, case):
    """({edge: stored pi (C2 F, R ohm, C1 F) or ()}, {(sink, edge): stored Elmore s}, {(sink, edge): wire delay s})."""
    try:
        pis = {edge: tuple(float(word) for word in text.split())
               for edge, text in re.findall(r"^READ pi (rise|fall) ?(.*)$", log, re.M)}
        elmores = {(sink, edge): float(value) for sink, edge, value in
                   re.findall(r"^READ elmore (\S+) (rise|fall) (\S+)$", log, re.M)}
        wires = {(sink, edge): float(value) * PS for sink, edge, value in
                 re.findall(r"^READ wire (\S+) (rise|fall) (\S+)$", log, re.M)}
    except ValueError as error:
        fail(f"OpenSTA's read-backs hold a word that is no number ({error})")
    wanted = {(f"{other}/{name}", edge) for other, _, name in case.sinks for edge in ("rise", "fall")}
    if sorted(pis) != ["fall", "rise"] or any(len(pi) not in (0, 3) for pi in pis.values()):
        fail(f"OpenSTA's stored pis are not read: {pis}")
    if set(elmores) != wanted or set(wires) != wanted:
        fail("OpenSTA's stored Elmores or wire delays are not read for every sink and edge")
    return pis, elmores, wires


def measure(case, name, parasitics, folder, library, when):
    """{edge: dict of the driver arc under one run}: report_checks' delay and Cap, report_dcalc's table load and
    whether it names a pi, and the read-backs; the enabled arc and the two reports are checked."""
    script = folder / f"{case.name}_{name}.tcl"
    script.write_text(sta_script(case, parasitics))
    log = run_sta(script)
    index, condition, count = enabled_arc(section(log, "BEGIN EDGES"), case.pin, case.output)
    if condition != literals(when, "&"):
        fail(f"{case.name} {name}: OpenSTA enabled the arc {' & '.join(sorted(condition)) or 'with no condition'}, "
             f"not the one of {when or 'no condition'}")
    dcalc = dcalc_of(section(log, "BEGIN DCALC"), index, count, case.pin, case.output, library)
    pis, elmores, wires = read_backs(log, case)
    found = {}
    for edge in ("rise", "fall"):
        delay, cap = path_of(section(log, f"BEGIN PATH {edge}"), edge, case)
        dcalc_delay, dcalc_load, pi_used = dcalc[edge]
        # report_dcalc prints the library's units to six places: 1e-6 ns and 1e-6 pF.
        if abs(dcalc_delay - delay) > 2 * PS * 1e-3:
            fail(f"{case.name} {name} {edge}: report_dcalc ({dcalc_delay / PS:.4f} ps) and report_checks "
                 f"({delay / PS:.4f} ps) disagree")
        found[edge] = {"delay": delay, "cap": cap, "dcalc_load": dcalc_load, "pi_used": pi_used, "pi": pis[edge],
                       "elmore": {sink: value for (sink, side), value in elmores.items() if side == edge},
                       "wire": {sink: value for (sink, side), value in wires.items() if side == edge}}
    return found


# PART ONE

def part_one(library, folder):
    """Rows and header of tree_c under C_near = X, its rising y1, set three ways."""
    case = load_case(CASE)
    load = pi_rows(case)["rise"][0]
    tables, when = arc_tables(library, case.cell, case.pin, case.ties)
    if not when:
        fail(f"{case.name}: its driver has no `when` arc under its ties")
    pins = pin_caps(library, case.sinks)
    (folder / "probe.spef").write_text(spef_text(case, (load, 0.0, 0.0), 0.0))
    rows = []
    for way in WAYS:
        if way.startswith("tcl"):
            resistance = SMALL_R if way == "tcl_pi_r_1ohm" else 0.0
            parasitics = tcl_lines(case, {edge: (load, resistance * OHM, 0.0) for edge in ("rise", "fall")})
        else:
            flag = " -pin_cap_included" if way == "spef_pin_cap_included" else ""
            parasitics = [f"read_spef{flag} {folder / 'probe.spef'}"]
        found = measure(case, way, parasitics, folder, library, when)
        for edge in ("rise", "fall"):
            delay, cap, dcalc_load = found[edge]["delay"], found[edge]["cap"], found[edge]["dcalc_load"]
            if abs(dcalc_load - cap) > 2 * FF * 1e-3:
                fail(f"{way} {edge}: report_dcalc's load {dcalc_load / FF:.4f} fF and report_checks' Cap "
                     f"{cap / FF:.4f} fF disagree")
            candidates = {"X": load, "X + pins": load + pins[edge], "pins alone": pins[edge]}
            values = {name: table_delay(library, tables[edge], value) for name, value in candidates.items()}
            if abs(values["X + pins"] - values["X"]) <= 2 * MATCH * values["X"]:
                fail(f"{edge}: the table at X and at X + pins lie within {2 * MATCH:.1%}; the probe cannot tell them apart")
            matches = [name for name, value in values.items() if abs(delay - value) <= MATCH * value]
            rows.append((way, edge, delay, values, cap, found[edge]["pi_used"], " and ".join(matches) or "none"))
    lines = [f"# Library {LIBRARY.as_posix()}; case {case.verilog.as_posix()}; OpenSTA at {CORNER}, input transition "
             f"{SLEW / PS:.4g} ps on port {case.port}.",
             f"# Arc {case.cell} {case.pin} to {case.output}, the when arc of the ties' state ({when}); OpenSTA's "
             f"report_edges enables that arc alone (the default arc and the other states are disabled by constants), "
             f"and its delays are read.",
             f"# Pi: C_near = X = {load / FF:.4f} fF (the case's rising y1), C_far = 0; R = {SMALL_R:g} ohm or 0 in the "
             f"Tcl, 0 in the SPEF, whose *R_NET OpenSTA files under the rising edge only.",
             f"# Sinks' Liberty pins: " + ", ".join(f"{other}/{name} ({cell})" for other, cell, name in case.sinks)
             + f", {pins['rise'] / FF:.4f} fF rising and {pins['fall'] / FF:.4f} fF falling.",
             f"# A delay matches a table value within {MATCH:.1%}; load is report_checks' Cap, which report_dcalc's "
             f"table lookup used too; pi tells whether report_dcalc names a pi model.",
             "way                    edge  sta_delay_ps  table_x_ps  table_x_pins_ps  table_pins_ps  sta_load_ff  pi   matches"]
    for way, edge, delay, values, cap, pi_used, matches in rows:
        lines.append(f"{way:<22} {edge:<5} {delay / PS:>12.4f} {values['X'] / PS:>11.4f} {values['X + pins'] / PS:>16.4f} "
                     f"{values['pins alone'] / PS:>14.4f} {cap / FF:>12.4f}  {'yes' if pi_used else 'no':<4} {matches}")
    return lines


# PART TWO

def runs_of(case, pins, folder):
    """[(run, parasitics lines, {edge: pi (C_near F, R ohm, C_far F)}, {(sink, edge): Elmore s}, edges read)]."""
    sinks = [f"{other}/{name}" for other, _, name in case.sinks]
    marks = {(sink, edge): MARK_ELMORE for sink in sinks for edge in ("rise", "fall")}
    runs = []
    if case.name == SHORT:
        written = {edge: row[1:] for edge, row in pi_rows(case).items()}
        elmores = elmore_rows(case)
        runs.append(("reduced_tcl", [f"source {ROOT / REDUCED / f'{case.name}.tcl'}"], written, elmores,
                     ("rise", "fall")))
        runs.append(("reduced_spef", [f"read_spef -pin_cap_included {ROOT / REDUCED / f'{case.name}.spef'}"], written,
                     elmores, ("rise",)))
        for name, share in SCALES.items():
            pis = {}
            for edge, (near, resistance, far) in written.items():
                scale = share * pins[edge] / (near + far)
                pis[edge] = (rounded(near * scale), resistance, rounded(far * scale))
            runs.append((f"scaled_{name}", tcl_lines(case, pis, MARK_ELMORE), pis, marks, ("rise", "fall")))
        return runs
    for name, (near, resistance, far) in VARIANTS.items():
        pis = {edge: (rounded(near * pins[edge]), resistance * OHM, rounded(far * pins[edge])) for edge in ("rise", "fall")}
        runs.append((f"tcl_{name}", tcl_lines(case, pis, MARK_ELMORE), pis, marks, ("rise", "fall")))
        if name in SPEF_VARIANTS:
            path = folder / f"{case.name}_{name}.spef"
            path.write_text(spef_text(case, pis["rise"], MARK_ELMORE))
            runs.append((f"spef_{name}", [f"read_spef -pin_cap_included {path}"], pis, marks, ("rise",)))
    return runs


def against_rule(row):
    """Why a row breaks the rule: load = max(pi total, pins); a pi below the pins is dropped with its Elmore."""
    below = row["total"] < row["pins"]
    wires = list(row["wire"].values())
    if below:
        if row["load_matches"] != ["pins"] or row["pi_used"] or row["delay_matches"] != ["pins"]:
            return "below the pins, the Cap or the delay is not the pins' alone, or a pi is named"
        if any(abs(wire) > 1e-6 * PS for wire in wires):
            return "below the pins, a wire delay is not zero"
        return None
    if row["load_matches"] != ["total"] or not row["pi_used"]:
        return "above the pins, the Cap is not the pi's total, or no pi is named"
    if row["resistance"] == 0 and row["delay_matches"] != ["total"]:
        return "above the pins with R = 0, the delay is not the table at the total"
    if set(row["delay_matches"]) - {"total"}:
        return "above the pins, the delay matches the table at the pins or at their sum"
    if any(wire <= 0 for wire in wires):
        return "above the pins, a wire delay is zero although every Elmore is not"
    return None


def part_two(library, folder):
    """Rows and header of the pis below and just above the pins, and the rule line."""
    rows, notes = [], []
    for name in (SHORT, CASE):
        case = load_case(name)
        tables, when = arc_tables(library, case.cell, case.pin, case.ties)
        pins = pin_caps(library, case.sinks)
        first = f"{case.sinks[0][0]}/{case.sinks[0][2]}"
        notes.append(f"# {case.name}: {case.verilog.as_posix()}, arc {case.cell} {case.pin} to {case.output} "
                     f"({'when ' + when if when else 'no when'}); sinks "
                     + ", ".join(f"{other}/{pin} ({cell})" for other, cell, pin in case.sinks)
                     + f", pins {pins['rise'] / FF:.4f} fF rising and {pins['fall'] / FF:.4f} fF falling; "
                     f"elmore_ps and wire_ps are {first}'s.")
        for run, parasitics, pis, elmores, edges in runs_of(case, pins, folder):
            found = measure(case, run, parasitics, folder, library, when)
            for edge in edges:
                near, resistance, far = pis[edge]
                measured = found[edge]
                stored = measured["pi"]
                if len(stored) != 3 or not np.allclose(stored, (near, resistance, far), rtol=1e-5, atol=1e-6 * FF):
                    fail(f"{case.name} {run} {edge}: OpenSTA holds the pi {stored}, not {(near, resistance, far)}")
                for sink, value in measured["elmore"].items():
                    if abs(value - elmores[sink, edge]) > 1e-5 * elmores[sink, edge]:
                        fail(f"{case.name} {run} {edge}: OpenSTA holds the Elmore {value} s at {sink}, "
                             f"not {elmores[sink, edge]}")
                total = near + far
                loads = {"total": total, "pins": pins[edge], "sum": pins[edge] + total}
                delays = {key: table_delay(library, tables[edge], value) for key, value in loads.items()}
                keys = list(loads)
                for index, key in enumerate(keys):
                    for other in keys[index + 1:]:
                        if abs(loads[key] - loads[other]) <= 2 * LOAD_MATCH or abs(delays[key] - delays[other]) <= 2 * EXACT:
                            fail(f"{case.name} {run} {edge}: the {key} and the {other} cannot be told apart")
                if not (measured["pi_used"] or abs(measured["dcalc_load"] - measured["cap"]) <= 2 * FF * 1e-3):
                    fail(f"{case.name} {run} {edge}: report_dcalc's lumped load and report_checks' Cap disagree")
                rows.append({"case": case.name, "run": run, "edge": edge, "near": near, "resistance": resistance,
                             "far": far, "total": total, "pins": pins[edge], "delays": delays, **measured,
                             "load_matches": [key for key, value in loads.items()
                                              if abs(measured["cap"] - value) <= LOAD_MATCH],
                             "delay_matches": [key for key, value in delays.items()
                                               if abs(measured["delay"] - value) <= EXACT],
                             "first": first})
    broken = [(row["case"], row["run"], row["edge"], why) for row in rows if (why := against_rule(row))]
    if broken:
        fail("the runs do not follow one rule:\n" + "\n".join(" ".join(item) for item in broken))
    below = [row["total"] / row["pins"] for row in rows if row["total"] < row["pins"]]
    above = [row["total"] / row["pins"] for row in rows if row["total"] >= row["pins"]]
    if not below or not above:
        fail("the runs do not hold a pi on each side of the pins")
    lines = ["# PI BELOW THE PINS",
             "# Runs: short_b's reduced pi as written (its Tcl sourced; its SPEF read with -pin_cap_included, rising "
             "only) and scaled, R kept, to 1.01 and 0.99 of its pins; tree_c with Tcl pis set here from each edge's "
             "pins P (half_near: 0.5 P, 0, 0; half_far_r100: 0.02 P, 100 ohm, 0.5 P; above and below: 1.01 and "
             "0.99 P in all, at R = 0 or with 0.02 P near and 100 ohm), two also as an *R_NET read with "
             "-pin_cap_included.",
             f"# Elmore: {MARK_ELMORE / PS:g} ps at every sink of a pi set here; short_b's own in its reduced files. "
             f"OpenSTA holds every pi and Elmore as set (read back and checked).",
             *notes,
             "# total = C_near + C_far; pins = the sinks' Liberty capacitance of the edge; sta_cap = report_checks' "
             "Cap; pi = report_dcalc names a pi model; dcalc_load = the load its table was read at (Ceff under a "
             "pi); sta_delay = its gate delay; table_* = the Liberty table at the total, the pins and their sum; "
             f"delay_is = the table values the delay equals within {EXACT / PS:g} ps; wire_ps = OpenSTA's wire delay.",
             "case     run                  edge  c_near_ff  r_ohm  c_far_ff  total_ff   pins_ff  sta_cap_ff  pi   "
             "dcalc_load_ff  sta_delay_ps  table_total_ps  table_pins_ps  table_sum_ps  delay_is  elmore_ps  wire_ps"]
    for row in rows:
        first = row["first"]
        lines.append(f"{row['case']:<8} {row['run']:<20} {row['edge']:<5} {row['near'] / FF:>9.4f} "
                     f"{row['resistance'] / OHM:>6.2f} {row['far'] / FF:>9.4f} {row['total'] / FF:>9.4f} "
                     f"{row['pins'] / FF:>9.4f} {row['cap'] / FF:>11.4f}  {'yes' if row['pi_used'] else 'no':<4} "
                     f"{row['dcalc_load'] / FF:>13.4f} {row['delay'] / PS:>13.4f} {row['delays']['total'] / PS:>15.4f} "
                     f"{row['delays']['pins'] / PS:>14.4f} {row['delays']['sum'] / PS:>13.4f}  "
                     f"{' and '.join(row['delay_matches']) or 'none':<8} {row['elmore'][first] / PS:>10.4f} "
                     f"{row['wire'][first] / PS:>8.4f}")
    lines += ["# OpenSTA's GraphDelayCalc::parasiticLoad reads the same: a pi model includes the pin caps; at or above "
              "them the wire cap is the pi less the pins, below them it is 0 and the parasitic is ignored. Its *R_NET "
              "reader makes the same pi model whatever -pin_cap_included says.",
              f"Rule as measured ({len(rows)} rows, none against): OpenSTA's load is max(pi total, pins), never their "
              f"sum; at a total from {min(above):.2f} x pins up it uses the pi (Cap = total, the delay at Ceff, the "
              f"Elmore's wire delay); at {max(below):.2f} x pins and below it drops the pi and its Elmore (Cap = pins, "
              f"the delay = the table at the pins, wire delay 0)."]
    return lines


# REPORT

def main():
    if shutil.which("sta") is None:
        fail("OpenSTA (sta) is not on PATH")
    try:
        library = KitLibrary(ROOT / LIBRARY)
    except (OSError, ValueError) as error:
        fail(f"{LIBRARY} is not read: {error}")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        first, second = part_one(library, folder), part_two(library, folder)
    lines = [f"# Generated by scripts/probe_pin_cap_sta.py (run of {datetime.date.today().isoformat()}); do not edit.",
             *first, "", *second]
    text = "\n".join(lines) + "\n"
    (ROOT / REPORT).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
