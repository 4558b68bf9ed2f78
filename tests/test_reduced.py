import csv
import functools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cerise import cases, kit as kitmod, logic, reduce
from cerise.formats import spef
from cerise.model import math as mathmod, moments, tree
from cerise.units import FF, PF, PS

ROOT = Path(__file__).resolve().parent.parent
REDUCED = ROOT / "build" / "reduced"
CORNERS = list(kitmod.corners())
CASES = ROOT / "tests" / "cases"
ROUTED = ROOT / "tests" / "fixtures" / "routed"
DESIGNS = [recipe["name"] for recipe in cases.read_recipes(CASES / "recipes.toml")] + ["routed"]
WAYS = ("spef", "tcl", "sdf")


def verilog_of(design):
    return ROUTED / "routed.v" if design == "routed" else CASES / f"{design}.v"


def top_of(design):
    return re.search(r"^\s*module\s+(\S+)", verilog_of(design).read_text(), re.M)[1]


# sg13g2_ebufn_2 is in no written library until it is characterised: such a design does not link.
UNBUILT = {name for name, cell in logic.load_cells().items() if not cell.built}
UNLINKED = {design for design in DESIGNS if any(cell in verilog_of(design).read_text() for cell in UNBUILT)}
LINKED = [design for design in DESIGNS if design not in UNLINKED]


def table(design, corner, kind):
    path = REDUCED / corner / f"{design}.{kind}.csv"
    assert path.is_file(), f"{path} is missing: run `cerise reduce` first"
    with open(path) as stream:
        return list(csv.DictReader(stream))


# OPENSTA

@functools.lru_cache(maxsize=None)
def sta_run(design, corner, way, tmp):
    """OpenSTA's log of loading a design with one way of its reduced parasitics, then the read-backs:
    each cell-driven net's load at its driver on a rising and a falling path, and every sink's annotated wire delay."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    drivers = sorted({row["driver"] for row in table(design, corner, "pi") if ":" in row["driver"]})
    sinks = [(row["driver"], row["farthest_sink"]) for row in table(design, corner, "pi") if row["edge"] == "rise"]
    lines = [f"set library {ROOT / 'build' / 'lib' / f'cerise_{corner}.lib'}", f"set verilog {verilog_of(design)}",
             f"set top {top_of(design)}", f"set parasitics {REDUCED / corner / f'{design}.{way}'}", f"set way {way}",
             f"source {ROOT / 'tcl' / 'load_case.tcl'}", "set_cmd_units -time ps -capacitance fF -digits 6"]
    for driver in drivers:
        pin = driver.replace(":", "/")
        for edge in ("rise", "fall"):
            lines.append(f"report_checks -unconstrained -{edge}_through {{{pin}}} -fields {{capacitance}} -digits 6")
    for driver, sink in sinks:
        if sink and ":" in driver:
            for edge in ("rise", "fall"):
                lines.append(f"puts \"wire {driver} {sink} {edge} [get_property [get_timing_edges -from {{{driver.replace(':', '/')}}}"
                             f" -to {{{sink.replace(':', '/')}}}] delay_max_{edge}]\"")
    script = Path(tmp) / f"{design}_{corner}_{way}.tcl"
    script.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=300)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    return str(tmp_path_factory.mktemp("sta"))


def clean(code, log):
    problems = [line for line in log.splitlines() if re.match(r"\s*(Warning|Error)", line)]
    return code == 0 and not problems, problems[:5] or log[-400:]


def loads(log):
    """{(driver pin, edge): fF} from report_checks paths: the Cap column of each driver's output line."""
    found = {}
    for block in log.split("Startpoint:")[1:]:
        for line in block.splitlines():
            match = re.match(r"\s+(\d+\.\d+)\s+\d+\.\d+\s+\d+\.\d+\s+([\^v])\s+(\S+)\s+\(", line)
            if match:
                found.setdefault((match[3], "rise" if match[2] == "^" else "fall"), float(match[1]))
    return found


def marks(designs):
    return [pytest.param(design, marks=pytest.mark.xfail(strict=True, reason="listed miss brief:miss:sta_reads_ebufn_cases: "
                                                          "sg13g2_ebufn_2 is in no library until it is built"))
            if design in UNLINKED else design for design in designs]


@pytest.mark.parametrize("way", WAYS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("design", marks(DESIGNS))
def test_opensta_reads_every_reduced_file(design, corner, way, scratch):
    """Every written SPEF, Tcl and SDF, of every case and the routed fixture at every corner, with no Warning or Error."""
    ok, problems = clean(*sta_run(design, corner, way, scratch))
    assert ok, problems


@pytest.mark.parametrize("way, edge", [("spef", "rise"), ("tcl", "rise"), ("tcl", "fall")])
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("design", LINKED)
def test_opensta_load_is_y1(design, corner, way, edge, scratch):
    """The load OpenSTA puts on each cell-driven net's driver, on a rising and a falling path, is the net's y1
    within 1 %.

    The reduced SPEF files the pi under the rising edge only: its falling check is the listed miss of the test
    below.
    """
    code, log = sta_run(design, corner, way, scratch)
    found = loads(log)
    rows = [row for row in table(design, corner, "pi") if row["edge"] == edge and ":" in row["driver"]]
    assert rows
    for row in rows:
        pin = row["driver"].replace(":", "/")
        assert (pin, edge) in found, f"no path through {pin} {edge}"
        assert found[pin, edge] == pytest.approx(float(row["y1_ff"]), rel=0.01, abs=0), (pin, edge)


@pytest.mark.xfail(strict=True, reason="listed miss brief:miss:rspf_falling_arc: OpenSTA's RSPF reader files the pi "
                                       "under the rising edge only, so a falling arc sees the sinks' pin capacitance")
@pytest.mark.parametrize("design", ["repeated_a"])
def test_opensta_load_is_y1_on_the_spef_path_falling(design, scratch):
    code, log = sta_run(design, "tt_27", "spef", scratch)
    found = loads(log)
    for row in table(design, "tt_27", "pi"):
        if row["edge"] == "fall":
            assert found[row["driver"].replace(":", "/"), "fall"] == pytest.approx(float(row["y1_ff"]), rel=0.01, abs=0)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("design", LINKED)
def test_sdf_interconnect_reads_back(design, corner, scratch):
    """Each net's farthest sink: OpenSTA's annotated wire delay from the SDF equals the written wire Elmore, both edges."""
    code, log = sta_run(design, corner, "sdf", scratch)
    read = {(driver, sink, edge): float(value) for driver, sink, edge, value in
            re.findall(r"^wire (\S+) (\S+) (rise|fall) (\S+)$", log, re.M)}
    written = {(row["sink"], row["edge"]): float(row["wire_elmore_ps"]) for row in table(design, corner, "elmore")}
    rows = [row for row in table(design, corner, "pi") if row["edge"] == "rise" and ":" in row["driver"]]
    assert rows
    for row in rows:
        for edge in ("rise", "fall"):
            key = (row["driver"], row["farthest_sink"], edge)
            assert key in read, key
            assert read[key] == pytest.approx(written[row["farthest_sink"], edge], rel=2e-6, abs=1e-6), key


# ONE-POINT CHECK OF THE PI'S ORDER

def test_c2_is_the_driver_side_in_a_written_rnet(tmp_path):
    """A two-segment net built here: d:X, 200 ohm, node 1 with 10 fF, 300 ohm, s:A with 20 fF (no pin capacitance).

    By hand: T1 = 200 x 30 fF = 6 ps, T2 = T1 + 300 x 20 fF = 12 ps; y1 = 30 fF; y2 = -(10 fF x 6 ps + 20 fF x 12 ps)
    = -300 fF ps; y3 = 10 fF x U1 + 20 fF x U2 with U1 = 200 x 300 fF ps and U2 = U1 + 300 x 240 fF ps, so
    y3 = 3240 fF^3 ohm^2. The pi: C_far = y2^2 / y3 = 27.778 fF, C_near = 2.222 fF, R = -y3^2 / y2^3 = 388.8 ohm.
    *C2_R1_C1 gives C2 (the driver side) first: swapping them must fail here.
    """
    lines = spef.header("two", "test")
    spef.write_dnet(lines, "n0", [("d:X", "O", "sg13g2_buf_8"), ("s:A", "I", "sg13g2_buf_8")],
                    {"n0:1": 10 * FF, "s:A": 20 * FF}, [("d:X", "n0:1", 200.0), ("n0:1", "s:A", 300.0)])
    path = tmp_path / "two.spef"
    path.write_text("\n".join(lines))
    read = spef.read(path).strict()
    built = spef.build_trees(read, lambda driver, pin: (0.0, 0.0), lambda cell, pin: 0.0,
                             logic.repeater_test(logic.load_cells(), {}))
    model = reduce.NetModel("d:X", "sg13g2_buf_8")
    for edge in ("rise", "fall"):
        model.moments[edge] = moments.moments(built.built["n0"], mathmod.FloatMath())
        model.pis[edge] = moments.pi_model(*model.moments[edge], mathmod.FloatMath())
    model.loads = {"s:A": {"rise": 1e-12, "fall": 1e-12}}
    reduce.write_models(tmp_path, "two", "two", "tt_27", {"n0": model}, "test")
    (line,) = [line for line in (tmp_path / "two.spef").read_text().splitlines() if line.startswith("*C2_R1_C1")]
    c2, r1, c1 = (float(word) for word in line.split()[1:])
    assert c2 == pytest.approx(2.2222, rel=1e-4, abs=0)
    assert r1 == pytest.approx(388.8, rel=1e-4, abs=0)
    assert c1 == pytest.approx(27.778, rel=1e-4, abs=0)


def test_the_tcl_sets_each_edge_its_own_pi(tmp_path):
    """A net whose sink is lighter on the falling edge: the Tcl's fall pi is that edge's, not the rising one's."""
    model = reduce.NetModel("d:X", "sg13g2_buf_8")
    model.pis = {"rise": moments.Pi(2e-15, 100.0, 20e-15), "fall": moments.Pi(1e-15, 90.0, 18e-15)}
    model.moments = {"rise": (22e-15, -1, 1), "fall": (19e-15, -1, 1)}
    model.loads = {"s:A": {"rise": 3e-12, "fall": 2e-12}}
    reduce.write_models(tmp_path, "one", "one", "tt_27", {"n0": model}, "test")
    text = (tmp_path / "one.tcl").read_text()
    assert "sta::set_pi_model_cmd $driver rise all 2e-15 100.0 2e-14" in text
    assert "sta::set_pi_model_cmd $driver fall all 1e-15 90.0 1.8e-14" in text
    assert "[sta::get_port_pin_error load {s/A}] fall all 2e-12" in text
    sdf = (tmp_path / "one.sdf").read_text()
    assert "(INTERCONNECT d/X s/A (3:3:3) (2:2:2))" in sdf
