import math
import re
from pathlib import Path

import pytest

from cerise import characterise, kit as kitmod, logic, tools
from cerise.units import FF, NS, PF

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = ROOT / "build" / "lib"
SLEW = characterise.REFERENCE_SLEW / NS  # in the library's time unit, ns
LOAD = 10 * FF / PF  # in the library's capacitance unit, pF
MARKS = {"rise": "^", "fall": "v"}
PROBLEM = re.compile(r"(?i)\b(warning|error)\b")
ARRIVAL = re.compile(r"^\s*(\S+)\s+data arrival time\s*$", re.M)


def cell_table():
    return logic.load_cells(ports=kitmod.netlist_ports(kitmod.kit().cell_spice))


def states(cells, names=None):
    """[(module, cell, arc)]: one case for each built cell, related pin and side state in which the output follows the pin."""
    found = []
    for name in names or logic.built_cells():
        for arc in cells[name].arcs():
            found.append((f"case_{len(found)}", cells[name], arc))
    return found


def verilog(cases):
    """One module a case: the pin on port in, the output on port out, the side inputs tied to constants."""
    modules = []
    for module, cell, arc in cases:
        levels = arc.levels
        wires = [f".{pin}(in)" if pin == arc.pin else f".{pin}(1'b{levels[pin]})" for pin in cell.inputs]
        modules.append(f"module {module} (in, out);\n  input in;\n  output out;\n"
                       f"  {cell.name} u ({', '.join(wires + [f'.{cell.output}(out)'])});\nendmodule\n")
    return "".join(modules)


def script(library, cases):
    """Tcl that loads the library once, then links each case and reports its path on both output edges."""
    lines = [f"read_liberty {library}"]
    for module, _, _ in cases:
        # link_design consumes what read_verilog read, so each case reads the file again.
        lines += ["read_verilog cases.v", f"link_design -no_black_boxes {module}",
                  f"set_input_transition {SLEW:g} [get_ports in]", f"set_load {LOAD:g} [get_ports out]"]
        for edge in MARKS:
            lines += [f'puts "CASE {module} {edge}"',
                      f"report_checks -from [get_ports in] -{edge}_to [get_ports out] -unconstrained -digits 6"]
    return "\n".join(lines) + "\n"


def check(library, cases, folder):
    """(edges checked, problems): every case's path on both output edges, from the input edge its sense asks.

    A problem is a missing path, a delay that is no finite number, a wrong input edge, an OpenSTA
    warning or error, or a run that fails.
    """
    library = Path(library)
    if not library.is_file():
        return 0, [f"no library {library}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cases.v").write_text(verilog(cases))
    (folder / "cases.tcl").write_text(script(library, cases))
    done = tools.run(["sta", "-no_init", "-no_splash", "-exit", "cases.tcl"], cwd=folder)
    log = done.stdout + done.stderr
    problems = [f"{library.name}: OpenSTA says: {line.strip()}" for line in log.splitlines() if PROBLEM.search(line)]
    if done.returncode != 0:
        problems.append(f"{library.name}: OpenSTA exited with {done.returncode}")
    blocks = dict(re.findall(r"^CASE (\S+ \w+)\n(.*?)(?=^CASE |\Z)", done.stdout, re.M | re.S))
    checked = 0
    for module, cell, arc in cases:
        for out_edge in MARKS:
            what = f"{library.name}: {cell.name} {arc.pin} when {arc.when} ({arc.sense}) output {out_edge}"
            block = blocks.get(f"{module} {out_edge}")
            if block is None:
                problems.append(f"{what}: OpenSTA did not report it")
                continue
            checked += 1
            arrival = ARRIVAL.search(block)
            if "No paths found" in block or not arrival:
                problems.append(f"{what}: no path")
                continue
            delay = float(arrival[1])
            if not math.isfinite(delay) or delay <= 0:
                problems.append(f"{what}: delay {arrival[1]} ns")
            in_edge = next(edge for edge in MARKS if arc.out_edge(edge) == out_edge)
            if not re.search(rf"^.*\s{re.escape(MARKS[in_edge])} in \(in\)$", block, re.M):
                problems.append(f"{what}: the path does not start on an input {in_edge}")
            if not re.search(rf"^.*\s{re.escape(MARKS[out_edge])} u/{cell.output} \({cell.name}\)$", block, re.M):
                problems.append(f"{what}: the path does not end on an output {out_edge}")
    return checked, problems


@pytest.mark.parametrize("corner_name", list(kitmod.corners()))
def test_every_tied_state_has_a_path_on_both_edges(tmp_path, corner_name):
    """Each built cell, related pin and side state, tied in a one-cell design: OpenSTA finds a finite path
    from the pin to the output on both output edges, from the input edge of the state's sense, with no warning."""
    cases = states(cell_table())
    checked, problems = check(LIBRARIES / f"cerise_{corner_name}.lib", cases, tmp_path)
    print(f"{corner_name}: {len(cases)} states, {checked} edges checked")
    assert not problems, "\n".join(problems)
    assert checked == 2 * len(cases)


# GARBLED INPUTS

def drop_rise(text, cell, pin, state):
    """The library text with the cell_rise and rise_transition of one when group taken out."""
    start = text.index(f"cell ({cell})")
    at = text.index(f'when : "{state}"', start)
    head = text.rindex("timing () {", start, at)
    assert f'related_pin : "{pin}"' in text[head:at], (cell, pin, state)
    tail = text.find("timing () {", at)
    group = text[head:tail]
    stripped, count = re.subn(r"\n\s*(cell_rise|rise_transition) \(\w+\) \{[^}]*\}", "", group)
    assert count == 2, f"{cell} {pin} when {state} holds {count} rise tables"
    return text[:head] + stripped + text[tail:]


def test_a_when_group_of_one_edge_fails(tmp_path):
    """a221oi_1 C1 when !A1&!A2&!B1&!B2 without its rising tables: only that state's rising output misses."""
    cases = states(cell_table(), ["sg13g2_a221oi_1"])
    library = tmp_path / "one_edge.lib"
    library.write_text(drop_rise((LIBRARIES / "cerise_tt_27.lib").read_text(), "sg13g2_a221oi_1", "C1", "!A1&!A2&!B1&!B2"))
    checked, problems = check(library, cases, tmp_path / "run")
    assert checked == 2 * len(cases)
    assert problems == ["one_edge.lib: sg13g2_a221oi_1 C1 when !A1&!A2&!B1&!B2 (negative_unate) output rise: no path"]


def test_a_missing_or_garbled_library_fails(tmp_path):
    cases = states(cell_table(), ["sg13g2_buf_8"])
    assert check(tmp_path / "none.lib", cases, tmp_path / "none") == (0, [f"no library {tmp_path / 'none.lib'}"])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((LIBRARIES / "cerise_tt_27.lib").read_text()[:5000])
    checked, problems = check(garbled, cases, tmp_path / "garbled")
    assert problems and any("OpenSTA says" in problem for problem in problems)


def test_a_cell_not_in_the_library_fails(tmp_path):
    library = tmp_path / "renamed.lib"
    library.write_text((LIBRARIES / "cerise_tt_27.lib").read_text().replace("cell (sg13g2_buf_8)", "cell (sg13g2_nocell)"))
    checked, problems = check(library, states(cell_table(), ["sg13g2_buf_8"]), tmp_path)
    assert any("OpenSTA says" in problem for problem in problems)
    assert any("no path" in problem or "did not report" in problem for problem in problems)


def test_a_path_from_the_wrong_input_edge_fails(tmp_path):
    """buf_8 written as negative_unate: OpenSTA's paths start on the other input edge, and both edges are caught."""
    text = (LIBRARIES / "cerise_tt_27.lib").read_text()
    start = text.index("cell (sg13g2_buf_8)")
    end = text.index("cell (", start + 1)
    library = tmp_path / "flipped.lib"
    library.write_text(text[:start] + text[start:end].replace("positive_unate", "negative_unate") + text[end:])
    checked, problems = check(library, states(cell_table(), ["sg13g2_buf_8"]), tmp_path / "run")
    assert checked == 2
    assert problems == [f"flipped.lib: sg13g2_buf_8 A when 1 (positive_unate) output {edge}: the path does not start on an input {edge}"
                        for edge in ("rise", "fall")]


# A SLEW FROM A DISABLED ARC

def rise_slew_at_y(library, folder):
    """OpenSTA's rising slew at xnor2_1's Y in ps, B driving and A tied to 1, at the reference slew and 25 fF."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "x.v").write_text("module x (in, out);\n  input in;\n  output out;\n"
                                "  sg13g2_xnor2_1 u (.A(1'b1), .B(in), .Y(out));\nendmodule\n")
    (folder / "x.tcl").write_text(f"read_liberty {library}\nread_verilog x.v\nlink_design -no_black_boxes x\n"
                                  f"set_input_transition {SLEW:g} [get_ports in]\nset_load {25 * FF / PF:g} [get_ports out]\n"
                                  "report_checks -from [get_ports in] -rise_to [get_ports out] -unconstrained "
                                  "-digits 6 -fields {slew}\n")
    done = tools.run(["sta", "-no_init", "-no_splash", "-exit", "x.tcl"], cwd=folder)
    assert done.returncode == 0 and not PROBLEM.search(done.stdout + done.stderr), done.stdout + done.stderr
    found = re.search(r"^\s*(\S+)\s+\S+\s+\S+\s+\^ u/Y \(sg13g2_xnor2_1\)$", done.stdout, re.M)
    assert found, done.stdout
    return float(found[1]) * NS / 1e-12


def without_negative_arcs_of_b(text):
    """The library text with xnor2_1's negative-sense timing groups of B taken out."""
    start = text.index("cell (sg13g2_xnor2_1)")
    end = text.index("cell (", start + 1)
    body = re.sub(r"\n      timing \(\) \{\n        related_pin : \"B\";\n        timing_sense : negative_unate;.*?\n      \}",
                  "", text[start:end], flags=re.S)
    assert body != text[start:end]
    return text[:start] + body + text[end:]


@pytest.mark.xfail(strict=True, reason="listed miss brief:miss:xnor2_slew_disabled_arc: OpenSTA takes the slew at Y from "
                                       "the arc that the tie disables (235.32 ps against 114.12 ps at tt_27)")
def test_a_tied_pin_takes_its_slew_from_the_enabled_arc_only(tmp_path):
    """With A tied to 1 the slew at Y is the positive arc's: equal, within 1 %, to that of a library without B's negative arc."""
    library = LIBRARIES / "cerise_tt_27.lib"
    alone = tmp_path / "alone.lib"
    alone.write_text(without_negative_arcs_of_b(library.read_text()))
    assert rise_slew_at_y(library, tmp_path / "both") == pytest.approx(rise_slew_at_y(alone, tmp_path / "alone"), rel=0.01, abs=0)
