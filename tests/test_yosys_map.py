import json
import math
import re
from pathlib import Path

import pytest

from cerise import characterise, kit as kitmod, tools
from cerise.units import FF, NS, PF

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "tests" / "cases" / "map_small.v"
TOP = "map_small"
OUTPUTS = ["y[0]", "y[1]", "y[2]", "y[3]", "cout", "gt", "eq"]
SLEW = characterise.REFERENCE_SLEW / NS  # in the library's time unit, ns
LOAD = 10 * FF / PF  # in the library's capacitance unit, pF
PROBLEM = re.compile(r"(?i)\b(warning|error)\b")
CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", re.M)
# Measured with Yosys 0.69 and its ABC on the libraries of every corner.
NO_INVERTER = ("ABC cannot map with the five built cells: they hold no inverter (ABC: 'genlib library reader cannot "
               "detect the invertor gate'), and its default mapper &nf then crashes (Yosys: 'ABC failed with status B'); "
               "ABC's older mapper `map` runs, but its netlist fails the equivalence proof")
TABLES_ONLY = ("ABC's read_lib reads table_lookup libraries only: on generic_cmos it says 'Templates are not defined', "
               "'Table cannot be found' and Yosys stops with 'ABC script did not complete successfully'")
LIBRARIES = [pytest.param(ROOT / "build" / "lib" / f"cerise_{corner}.lib", id=f"nldm-{corner}",
                          marks=pytest.mark.xfail(strict=True, reason=NO_INVERTER)) for corner in kitmod.corners()]
LIBRARIES += [pytest.param(ROOT / "build" / "drivers" / f"cerise_{corner}_linear.lib", id=f"linear-{corner}",
                           marks=pytest.mark.xfail(strict=True, reason=TABLES_ONLY)) for corner in kitmod.corners()]


def run(argv, folder):
    return tools.run(argv, cwd=folder)


def last_error(done):
    lines = [line for line in (done.stdout + done.stderr).splitlines() if PROBLEM.search(line)]
    return lines[-1].strip() if lines else f"exit status {done.returncode}"


def library_cells(library):
    return set(CELL.findall(Path(library).read_text()))


def foreign_cells(types, cells):
    """The cell types of a mapped netlist that are not cells of the library (Yosys's own $_ gates among them)."""
    return sorted({kind for kind in types if kind not in cells})


def synthesise(library, folder):
    """(problems, cell types): the design through synth and abc -liberty, written to folder/mapped.v."""
    # The on-disk cache of merged SCL files is shared by every Yosys of the user; the test keeps out of it.
    script = (f"libcache -scl -disable; read_verilog {DESIGN}; synth -top {TOP}; abc -liberty {library}; opt_clean; "
              f"stat -liberty {library}; write_verilog -noattr mapped.v; write_json mapped.json")
    done = run(["yosys", "-q", "-p", script], folder)
    if done.returncode != 0:
        return [f"Yosys cannot map with {library.name}: {last_error(done)}"], []
    cells = json.loads((folder / "mapped.json").read_text())["modules"][TOP]["cells"]
    return [], [cell["type"] for cell in cells.values()]


def prove(library, folder):
    """Problems of a SAT proof that folder/mapped.v, with the library's functions, is the design."""
    script = (f"read_liberty -ignore_miss_func {library}; read_verilog mapped.v; rename {TOP} gate; "
              f"read_verilog {DESIGN}; rename {TOP} gold; proc; miter -equiv -flatten -make_assert gold gate miter; "
              "sat -verify -prove-asserts miter")
    done = run(["yosys", "-q", "-p", script], folder)
    return [] if done.returncode == 0 else [f"the mapped netlist is not the design: {last_error(done)}"]


def timing(library, folder):
    """Problems of OpenSTA's timing of folder/mapped.v: a warning or error, a failed run, an output without a finite path."""
    (folder / "time.tcl").write_text(
        f"read_liberty {library}\nread_verilog mapped.v\nlink_design -no_black_boxes {TOP}\n"
        f"set_input_transition {SLEW:g} [all_inputs]\nset_load {LOAD:g} [all_outputs]\n"
        f"report_checks -unconstrained -group_path_count {len(OUTPUTS)} -endpoint_path_count 1 -digits 6\n")
    done = run(["sta", "-no_init", "-no_splash", "-exit", "time.tcl"], folder)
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
    return problems


def map_and_time(library, folder):
    """Problems of the whole flow: map, only the library's cells, the proof, OpenSTA's timing."""
    library = Path(library)
    if not library.is_file():
        return [f"no library {library}"]
    folder.mkdir(parents=True, exist_ok=True)
    problems, types = synthesise(library, folder)
    if problems:
        return problems
    strange = foreign_cells(types, library_cells(library))
    if strange or not types:
        return [f"the mapped netlist holds {len(types)} cells, of which not in {library.name}: {strange}"]
    return prove(library, folder) + timing(library, folder)


@pytest.mark.parametrize("library", LIBRARIES)
def test_the_small_design_maps_and_times(tmp_path, library):
    """synth and abc -liberty map the design to the library's cells only; the netlist is the design (SAT proof);
    OpenSTA links it and finds a finite path to every output, with no warning."""
    problems = map_and_time(library, tmp_path)
    assert not problems, "\n".join(problems)


# CONTROLS AND GARBLED INPUTS

def with_inverter(text):
    """The library with one more cell, control_inverter: buf_8's pins and tables, function !A, negative_unate."""
    start = text.index("cell (sg13g2_buf_8)")
    depth = 0
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    buffer = text[start:end + 1]
    inverter = buffer.replace("sg13g2_buf_8", "control_inverter").replace('function : "A"', 'function : "!A"')
    inverter = inverter.replace("positive_unate", "negative_unate")
    assert inverter.count('function : "!A"') == 1 and "negative_unate" in inverter
    last = text.rindex("}")
    return text[:last] + "  " + inverter + "\n" + text[last:]


@pytest.fixture
def control(tmp_path):
    """The tt_27 library with an inverter added, and the flow's problems with it."""
    library = tmp_path / "control.lib"
    library.write_text(with_inverter((ROOT / "build" / "lib" / "cerise_tt_27.lib").read_text()))
    return library, map_and_time(library, tmp_path / "control")


def test_the_flow_passes_with_an_inverter_added(control):
    """The failure of the built libraries is theirs, not the flow's: with one inverter cell more, all of it passes."""
    library, problems = control
    assert problems == []
    assert "control_inverter" in (library.parent / "control" / "mapped.v").read_text()


def test_a_wrong_netlist_fails_the_proof(control, tmp_path):
    library, _ = control
    folder = tmp_path / "control"
    mapped = (folder / "mapped.v").read_text()
    head = mapped.index("sg13g2_nand2b_2 ")
    swapped = mapped[head:].replace(".A_N(", ".SWAP(", 1).replace(".B(", ".A_N(", 1).replace(".SWAP(", ".B(", 1)
    (folder / "mapped.v").write_text(mapped[:head] + swapped)
    assert prove(library, folder)[0].startswith("the mapped netlist is not the design")


def test_foreign_and_generic_cells_are_found():
    cells = {"sg13g2_buf_8", "sg13g2_xnor2_1"}
    assert foreign_cells(["sg13g2_xnor2_1", "sg13g2_buf_8"], cells) == []
    assert foreign_cells(["sg13g2_xnor2_1", "$_NOT_", "sg13g2_inv_1"], cells) == ["$_NOT_", "sg13g2_inv_1"]


def test_a_missing_or_garbled_library_fails(tmp_path):
    assert map_and_time(tmp_path / "none.lib", tmp_path) == [f"no library {tmp_path / 'none.lib'}"]
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((ROOT / "build" / "lib" / "cerise_tt_27.lib").read_text()[:5000])
    problems = map_and_time(garbled, tmp_path / "garbled")
    assert problems and problems[0].startswith("Yosys cannot map with garbled.lib")
