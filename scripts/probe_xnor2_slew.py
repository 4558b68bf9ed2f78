import datetime
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from cerise import characterise, kit as kitmod, logic
from cerise.spice import measure, pool
from cerise.units import FF, NS, PF, PS

# Run: python scripts/probe_xnor2_slew.py [LIBRARY] > reports/probe_xnor2_slew.txt
ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_27"
CELL = "sg13g2_xnor2_1"
SLEW = characterise.REFERENCE_SLEW  # s
LOAD = 25 * FF  # F; off the load grid (21.93 fF and 33.89 fF)
MARKS = {"^": "rise", "v": "fall"}
TIED = """module tied (in, out);
  input in;
  output out;
  sg13g2_xnor2_1 u (.A(1'b1), .B(in), .Y(out));
endmodule
"""
FREE = """module free (a, b, out);
  input a;
  input b;
  output out;
  sg13g2_xnor2_1 u (.A(a), .B(b), .Y(out));
endmodule
"""


# OPENSTA

def sta(folder, library, design, top, body):
    """OpenSTA's log of one run; a warning, an error or a failed run stops the probe."""
    (folder / f"{top}.v").write_text(design)
    (folder / f"{top}.tcl").write_text(
        f"read_liberty {library}\nread_verilog {top}.v\nlink_design -no_black_boxes {top}\n"
        f"set_input_transition {SLEW / NS:g} [all_inputs]\nset_load {LOAD / PF:g} [get_ports out]\n" + body)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", f"{top}.tcl"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^\s*(warning|error)", log):
        sys.exit(f"OpenSTA failed on {library}:\n{log}")
    return log


def path_at_y(log):
    """{output edge: (input edge, slew ps, delay ps)} of the reported paths at u/Y."""
    found = {}
    for block in log.split("Startpoint:")[1:]:
        start = re.search(r"^\s*\S+\s+\S+\s+\S+\s+([v^]) in \(in\)$", block, re.M)
        end = re.search(r"^\s*(\S+)\s+(\S+)\s+\S+\s+([v^]) u/Y ", block, re.M)
        found[MARKS[end[3]]] = (MARKS[start[1]], float(end[1]) * NS / PS, float(end[2]) * NS / PS)
    return found


def arc_slews(log):
    """{(input edge, output edge): (sense, delay ps, slew ps)} of every arc that report_dcalc evaluates."""
    found = {}
    for sense, block in re.findall(r"Arc sense: (\w+)(.*?)(?=Arc sense:|\Z)", log, re.S):
        for mark_in, mark_out, rest in re.findall(r"^B ([v^]) -> Y ([v^])\n(.*?)(?=^B [v^] -> Y|\Z)", block, re.M | re.S):
            delay = float(re.search(r"^Delay = (\S+)", rest, re.M)[1]) * NS / PS
            slew = float(re.search(r"^Slew = (\S+)", rest, re.M)[1]) * NS / PS
            found[MARKS[mark_in], MARKS[mark_out]] = (sense, delay, slew)
    return found


def edges(log):
    """The report_edges blocks of B to Y, one line each."""
    return [" / ".join(line.strip() for line in block.strip().splitlines())
            for block in re.findall(r"^B -> Y combinational\n((?:  .*\n?)+)", log, re.M)]


def tied_run(folder, library):
    body = ("report_checks -from [get_ports in] -rise_to [get_ports out] -unconstrained -digits 6 -fields {slew}\n"
            "report_checks -from [get_ports in] -fall_to [get_ports out] -unconstrained -digits 6 -fields {slew}\n"
            "report_edges -from u/B -to u/Y\nreport_dcalc -from u/B -to u/Y -digits 6\n")
    log = sta(folder, library, TIED, "tied", body)
    return path_at_y(log), arc_slews(log), edges(log)


def case_run(folder, library):
    """The slew in ps at Y rise from B with A set to 1 by set_case_analysis, not by the netlist."""
    body = ("set_case_analysis 1 [get_ports a]\n"
            "report_checks -from [get_ports b] -rise_to [get_ports out] -unconstrained -digits 6 -fields {slew}\n")
    log = sta(folder, library, FREE, "free", body)
    return float(re.search(r"^\s*(\S+)\s+\S+\s+\S+\s+\^ u/Y ", log, re.M)[1]) * NS / PS


def free_run(folder, library):
    """{(input edge, output edge): arrival ps} of B to Y with A free, and the edges."""
    body = "report_edges -from u/B -to u/Y\n"
    for rise_fall_in in ("rise", "fall"):
        for rise_fall_out in ("rise", "fall"):
            body += (f'puts "PAIR {rise_fall_in} {rise_fall_out}"\n'
                     f"report_checks -{rise_fall_in}_from [get_ports b] -{rise_fall_out}_to [get_ports out] "
                     "-unconstrained -digits 6\n")
    log = sta(folder, library, FREE, "free", body)
    found = {}
    for edge_in, edge_out, block in re.findall(r"^PAIR (\w+) (\w+)\n(.*?)(?=^PAIR |\Z)", log, re.M | re.S):
        arrival = re.search(r"^\s*(\S+)\s+data arrival time", block, re.M)
        found[edge_in, edge_out] = float(arrival[1]) * NS / PS if arrival else None
    return found, edges(log)


# LIBERTY WITH A WHEN ON EACH SENSE

def with_whens(text):
    """xnor2_1 with when and sdf_cond on each sense arc of A and B: each sense holds in one side state."""
    start, end = text.index(f"cell ({CELL})"), text.index("cell (", text.index(f"cell ({CELL})") + 1)
    cell = text[start:end]
    for pin, other in (("A", "B"), ("B", "A")):
        for sense, state in (("positive_unate", other), ("negative_unate", "!" + other)):
            head = f'related_pin : "{pin}";\n        timing_sense : {sense};\n        timing_type : combinational;\n'
            if cell.count(head) != 1:
                sys.exit(f"{CELL}: no single {pin} {sense} timing group to put a when on")
            cell = cell.replace(head, head + f'        when : "{state}";\n        sdf_cond : "{state}";\n')
    return text[:start] + cell + text[end:]


# NGSPICE

def spice(kit, corner, cell, folder):
    """{output edge: (delay ps, slew ps)} of ngspice runs of B with A = 1 at SLEW and LOAD."""
    arc = next(arc for arc in cell.arcs() if arc.pin == "B" and arc.levels == {"A": 1})
    jobs = [characterise.delay_job(kit, corner, cell, arc, edge, SLEW, (LOAD,)) for edge in ("rise", "fall")]
    with pool.Pool(kit, build=folder / "build", workers=2) as runner:
        figures = runner.run(jobs)
    found = {}
    for edge, result in zip(("rise", "fall"), figures):
        point = result["points"][0]
        characterise.check_input(point, SLEW)
        found[arc.out_edge(edge)] = (measure.cross_delay(point["tin"], point["t50"]) / PS,
                                     measure.slew(point["t20"], point["t80"]) / PS)
    return arc, found


def main(library=None):
    library = Path(library or ROOT / "build" / "lib" / f"cerise_{CORNER}.lib").resolve()
    if not library.is_file():
        sys.exit(f"no library {library}")
    kit = kitmod.kit()
    corner = kitmod.corners()[CORNER]
    cell = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))[CELL]
    version = subprocess.run(["sta", "-version"], capture_output=True, text=True).stdout.strip()
    print(f"# Generated by scripts/probe_xnor2_slew.py (run of {datetime.date.today()}); do not edit.")
    print(f"{CELL} at {CORNER}, A tied to 1, B to Y; input transition {SLEW / PS:g} ps, load {LOAD / FF:g} fF;"
          f" library {library.name}; OpenSTA {version}; times in ps")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        paths, arcs, tied_edges = tied_run(folder, library)
        arc, fresh = spice(kit, corner, cell, folder)
        remedy = folder / "with_whens.lib"
        remedy.write_text(with_whens(library.read_text()))
        (folder / "remedy").mkdir()
        remedy_paths, remedy_arcs, remedy_edges = tied_run(folder / "remedy", remedy)
        cases = case_run(folder, library), case_run(folder / "remedy", remedy)
        free, free_edges = free_run(folder, library)
        remedy_free, remedy_free_edges = free_run(folder / "remedy", remedy)

    print()
    print("OpenSTA's delay calculation of every B to Y arc (report_dcalc)")
    print("input output sense delay slew")
    for (edge_in, edge_out), (sense, delay, slew) in sorted(arcs.items()):
        print(edge_in, edge_out, sense, f"{delay:.2f}", f"{slew:.2f}")
    print("report_edges:", " | ".join(tied_edges))
    print()
    print(f"At Y, A tied to 1 (ngspice: {arc.pin} when {arc.when}, {arc.sense})")
    print("output input_edge opensta_delay opensta_slew enabled_arc_slew ngspice_delay ngspice_slew with_whens_slew")
    for edge_out in ("rise", "fall"):
        edge_in, slew, delay = paths[edge_out]
        enabled = arcs[edge_in, edge_out][2]
        print(edge_out, edge_in, f"{delay:.2f}", f"{slew:.2f}", f"{enabled:.2f}",
              f"{fresh[edge_out][0]:.2f}", f"{fresh[edge_out][1]:.2f}", f"{remedy_paths[edge_out][1]:.2f}")
    print("with_whens report_edges:", " | ".join(remedy_edges))
    print(f"set_case_analysis 1 on A instead of the tie: slew at Y rise {cases[0]:.2f}, with_whens {cases[1]:.2f}")
    print("with_whens report_dcalc slews:", ", ".join(f"{a} {b} {slew:.2f}" for (a, b), (_, _, slew) in sorted(remedy_arcs.items())))
    print()
    print("A free: arrival at Y of each pair of edges from B")
    print("input output library with_whens")
    for pair in sorted(free):
        print(*pair, *(f"{value:.2f}" if value is not None else "none" for value in (free[pair], remedy_free[pair])))
    print("report_edges:", " | ".join(free_edges))
    print("with_whens report_edges:", " | ".join(remedy_free_edges))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
