import json
import math
import re
from pathlib import Path

import pytest

from cerise import characterise, kit as kitmod, tools
from cerise.units import FF, NS, PF
from conftest import without_group

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "tests" / "cases" / "map_small.v"
TOP = "map_small"
OUTPUTS = ["y[0]", "y[1]", "y[2]", "y[3]", "cout", "gt", "eq"]
SLEW = characterise.REFERENCE_SLEW / NS  # in the library's time unit, ns
LOAD = 10 * FF / PF  # in the library's capacitance unit, pF
PROBLEM = re.compile(r"(?i)\b(warning|error)\b")
COMPLAINT = re.compile(r"(?i)\b(warning|error|cannot|failed)\b")
CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", re.M)
LIBRARIES = [pytest.param(ROOT / "build" / "lib" / f"cerise_{corner}.lib", id=f"nldm-{corner}")
             for corner in kitmod.corners()]
LIBRARIES += [pytest.param(ROOT / "build" / "drivers" / f"cerise_{corner}_linear.lib", id=f"linear-{corner}")
              for corner in kitmod.corners()]


def last_error(done):
    lines = [line for line in (done.stdout + done.stderr).splitlines() if PROBLEM.search(line)]
    return lines[-1].strip() if lines else f"exit status {done.returncode}"


def complaints(done):
    """Every warning, error and failure that a run printed, ABC's among them, or its exit status."""
    lines = [line.strip() for line in (done.stdout + done.stderr).splitlines() if COMPLAINT.search(line)]
    return " / ".join(dict.fromkeys(lines)) or f"exit status {done.returncode}"


def library_cells(library):
    return set(CELL.findall(Path(library).read_text()))


def netlist(path, module=TOP):
    """A module of a Yosys JSON netlist: (cell types, {port: (direction, width)})."""
    found = json.loads(Path(path).read_text())["modules"][module]
    ports = {name: (port["direction"], len(port["bits"])) for name, port in found["ports"].items()}
    return [cell["type"] for cell in found["cells"].values()], ports


# MAPPING

def synthesise(library, folder):
    """Problems of synth and abc -liberty: the design's gates to folder/design.json, the netlist to mapped.v, .json."""
    # The on-disk cache of merged SCL files is shared by every Yosys of the user; the test keeps out of it.
    script = (f"libcache -scl -disable; read_verilog {DESIGN}; synth -top {TOP}; write_json design.json; "
              f"abc -liberty {library}; opt_clean; write_verilog -noattr mapped.v; write_json mapped.json")
    done = tools.run(["yosys", "-p", script], folder)
    return [] if done.returncode == 0 else [f"Yosys cannot map with {library.name}: {complaints(done)}"]


def count(gates, types, cells):
    """Problems of a mapping of the design's gates to the cell types of a netlist: a gate left ($_ type), a cell
    not of the library, or no cell at all."""
    left = [kind for kind in types if kind.startswith("$_")]
    foreign = sorted({kind for kind in types if kind not in cells and not kind.startswith("$_")})
    if left or foreign or not types or not gates:
        return [f"of the design's {len(gates)} gates, {len(left)} are left unmapped ({sorted(set(left))}); the netlist "
                f"holds {len(types) - len(left)} cells, of which not in the library: {foreign}"]
    return []


def unarced(library, types):
    """Problems of a mapping whose cells have an input pin with no arc to their output in the library: OpenSTA
    would time no path through that pin, and a path left untimed fails no other check."""
    from liberty.parser import parse_liberty
    problems = []
    for cell in parse_liberty(Path(library).read_text()).get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        if name not in types:
            continue
        pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
        inputs = {pin for pin, group in pins.items() if str(group["direction"]) == "input"}
        related = {str(timing["related_pin"]).strip('"') for group in pins.values() for timing in group.get_groups("timing")}
        if inputs - related:
            problems.append(f"{name}: input {', '.join(sorted(inputs - related))} has no arc in {Path(library).name}")
    return problems


def tally(types):
    return ", ".join(f"{kind} {types.count(kind)}" for kind in sorted(set(types)))


# PROOF

def prove(library, folder):
    """Problems of Yosys's equivalence proof that folder/mapped.v, with the library's functions, is the design.

    equiv_make matches signals by name, so a netlist that lost an output port still proves on the wire of that
    name: the ports are compared too. Every output bit must have a proven $equiv cell. The design holds no
    flip-flop, so equiv_simple proves every cell and equiv_induct finds none left.
    """
    script = (f"read_verilog {DESIGN}; proc; flatten; rename {TOP} gold; read_liberty -ignore_miss_func {library}; "
              f"read_verilog mapped.v; rename {TOP} gate; hierarchy -check; write_json ports.json; flatten gate; "
              "equiv_make gold gate equiv; hierarchy -top equiv; equiv_simple; equiv_induct; equiv_status -assert")
    done = tools.run(["yosys", "-p", script], folder)
    if done.returncode != 0:
        return [f"the mapped netlist is not the design: {last_error(done)}"]
    gold, gate = (netlist(folder / "ports.json", module)[1] for module in ("gold", "gate"))
    if gold != gate:
        design = {name: port for name, port in gold.items() if gate.get(name) != port}
        mapped = {name: port for name, port in gate.items() if gold.get(name) != port}
        return [f"the mapped netlist's ports differ from the design's: design {design}, netlist {mapped}"]
    status = re.search(r"Found (\d+) \$equiv cells in equiv:\s+Of those cells (\d+) are proven", done.stdout)
    bits = sum(width for direction, width in gold.values() if direction == "output")
    if not status or int(status[2]) != int(status[1]) or int(status[1]) < bits:
        return [f"equiv_status reports {status[0] if status else 'no $equiv cells'}, for {bits} output bits"]
    return []


# TIMING

def timing(library, folder):
    """(problems, {output: arrival, ns}) of OpenSTA's timing of folder/mapped.v: a warning or error, a failed run,
    an output without a finite path."""
    (folder / "time.tcl").write_text(
        f"read_liberty {library}\nread_verilog mapped.v\nlink_design -no_black_boxes {TOP}\n"
        f"set_input_transition {SLEW:g} [all_inputs]\nset_load {LOAD:g} [all_outputs]\n"
        f"report_checks -unconstrained -group_path_count {len(OUTPUTS)} -endpoint_path_count 1 -digits 6\n")
    done = tools.run(["sta", "-no_init", "-no_splash", "-exit", "time.tcl"], folder)
    log = done.stdout + done.stderr
    problems = [f"OpenSTA says: {line.strip()}" for line in log.splitlines() if PROBLEM.search(line)]
    if done.returncode != 0:
        problems.append(f"OpenSTA exited with {done.returncode}")
    arrivals = dict(re.findall(r"^Endpoint: (\S+) \(output port\).*?^\s*(\S+)\s+data arrival time", done.stdout, re.M | re.S))
    for port in OUTPUTS:
        if port not in arrivals:
            problems.append(f"no path to {port}")
        elif not math.isfinite(float(arrivals[port])) or float(arrivals[port]) <= 0:
            problems.append(f"the path to {port} arrives at {arrivals[port]} ns")
    return problems, {port: float(arrivals[port]) for port in OUTPUTS if port in arrivals}


# THE FLOW

def flow(library, folder):
    """(problems, summary) of the whole flow: map, count, prove, time."""
    library = Path(library)
    if not library.is_file():
        return [f"no library {library}"], ""
    folder.mkdir(parents=True, exist_ok=True)
    problems = synthesise(library, folder)
    if problems:
        return problems, ""
    gates, _ = netlist(folder / "design.json")
    types, _ = netlist(folder / "mapped.json")
    summary = f"{library.name}: the design's {len(gates)} gates map to {len(types)} cells ({tally(types)})"
    problems = count(gates, types, library_cells(library)) + unarced(library, types)
    if problems:
        return problems, summary
    problems = prove(library, folder)
    delays, arrivals = timing(library, folder)
    if arrivals:
        slowest = max(arrivals, key=arrivals.get)
        summary += f"; slowest output {slowest} at {arrivals[slowest]:.4f} ns"
    return problems + delays, summary


@pytest.mark.parametrize("library", LIBRARIES)
def test_the_small_design_maps_proves_and_times(tmp_path, library):
    """synth leaves the design as Yosys's $_ gates; abc -liberty maps them all: the netlist holds no $_ gate and
    only the library's cells. Counted are the $_ gates that synth hands to abc (the design's gates) and the cells
    of the netlist that abc writes; the two differ, since ABC restructures the logic. equiv_simple and equiv_induct
    prove the netlist, with the library's functions, to be the design; OpenSTA links it and finds a finite path
    to every output, with no warning."""
    problems, summary = flow(library, tmp_path)
    print(summary)
    assert not problems, "\n".join([summary, *problems])


# CHECKS OF THE CHECKS

@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """The tt_27 library and a folder where the design is mapped to it."""
    library = ROOT / "build" / "lib" / "cerise_tt_27.lib"
    folder = tmp_path_factory.mktemp("mapped")
    assert synthesise(library, folder) == []
    return library, folder


def test_a_gate_left_or_a_foreign_cell_fails_the_count(mapped):
    library, folder = mapped
    cells = library_cells(library)
    gates, types = netlist(folder / "design.json")[0], netlist(folder / "mapped.json")[0]
    assert count(gates, types, cells) == []
    # The design before abc, every gate left
    assert count(gates, gates, cells)[0].startswith(f"of the design's {len(gates)} gates, {len(gates)} are left")
    assert "left unmapped (['$_NOT_'])" in count(gates, types + ["$_NOT_"], cells)[0]
    assert "['sg13g2_nor2_1']" in count(gates, types + ["sg13g2_nor2_1"], cells)[0]
    assert count(gates, [], cells)


def test_an_inverted_output_or_a_lost_port_fails_the_proof(mapped, tmp_path):
    """The proof passes on the mapped netlist and fails on scratch copies: eq inverted, or eq no longer a port."""
    library, folder = mapped
    text = (folder / "mapped.v").read_text()
    (tmp_path / "mapped.v").write_text(text)
    assert prove(library, tmp_path) == []
    # eq inverted: its nets renamed, and an inverter driving the port
    assert text.count("(eq)") >= 1
    inverter = "  wire eq_true;\n  sg13g2_inv_1 wrong (.A(eq_true), .Y(eq));\nendmodule"
    inverted = text.replace("(eq)", "(eq_true)").replace("endmodule", inverter)
    (tmp_path / "mapped.v").write_text(inverted)
    assert prove(library, tmp_path)[0].startswith("the mapped netlist is not the design: ERROR: Found 1 unproven")
    # eq a wire only
    lost = text.replace(", eq);", ");", 1).replace("  output eq;\n", "", 1)
    assert lost != text
    (tmp_path / "mapped.v").write_text(lost)
    assert prove(library, tmp_path) == ["the mapped netlist's ports differ from the design's: design "
                                       "{'eq': ('output', 1)}, netlist {}"]


def test_a_missing_or_garbled_library_fails(tmp_path):
    assert flow(tmp_path / "none.lib", tmp_path)[0] == [f"no library {tmp_path / 'none.lib'}"]
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((ROOT / "build" / "lib" / "cerise_tt_27.lib").read_text()[:5000])
    problems, _ = flow(garbled, tmp_path / "garbled")
    assert problems and problems[0].startswith("Yosys cannot map with garbled.lib")


def test_a_cell_whose_input_has_no_arc_fails(mapped, tmp_path):
    """The library with nand2b_2's B to Y group cut out: the mapping uses nand2b_2, and its pin B has no arc."""
    library, folder = mapped
    types, _ = netlist(folder / "mapped.json")
    assert "sg13g2_nand2b_2" in types and unarced(library, types) == []
    text = library.read_text()
    cell = text.index("cell (sg13g2_nand2b_2)")
    start = text.rindex("timing ()", cell, text.index('related_pin : "B"', cell))
    cut = tmp_path / "cut.lib"
    cut.write_text(without_group(text, start))
    assert unarced(cut, types) == ["sg13g2_nand2b_2: input B has no arc in cut.lib"]
