import csv
import functools
import re
import shutil
from pathlib import Path

import pytest

from cerise import cases, kit as kitmod, logic, reduce, tools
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


# sg13g2_ebufn_2 is in no written library until it is characterised: such a design links with a black box.
UNBUILT = {name for name, cell in logic.load_cells().items() if not cell.built}
UNLINKED = {design for design in DESIGNS if any(cell in verilog_of(design).read_text() for cell in UNBUILT)}


OUTPUTS = {(name, cell.output) for name, cell in logic.load_cells().items()}


def table(design, corner, kind):
    """The rows of a written table. Of the Elmore rows, those of load pins: a three-state output tied off is in its
    net's pi, but no load pin in OpenSTA, and the written SPEF, Tcl and SDF give it no Elmore."""
    path = REDUCED / corner / f"{design}.{kind}.csv"
    assert path.is_file(), f"{path} is missing: run `cerise reduce` first"
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    if kind == "elmore":
        rows = [row for row in rows if (row["cell"], row["sink"].rpartition(":")[2]) not in OUTPUTS]
    return rows


# OPENSTA

def pin(node):
    """An OpenSTA pin path, braced, from a node spelled as in SPEF."""
    instance, colon, name = node.rpartition(":")
    return "{" + (f"{instance}/{name}" if colon else name) + "}"


def spelled(design, corner):
    """{node: its SPEF spelling} for a design's nodes, from its reduced SPEF's *DRIVER and *RC lines."""
    text = (REDUCED / corner / f"{design}.spef").read_text()
    return {re.sub(r"\\(.)", r"\1", word): word for word in re.findall(r"^\*(?:DRIVER|RC) (\S+)", text, re.M)}


@functools.lru_cache(maxsize=None)
def sta_run(design, corner, way, tmp):
    """OpenSTA's log of loading a design with one way of its reduced parasitics, then the read-backs of every net:
    the load at its driver on rising and falling, max and min paths; its stored pi and each sink's stored Elmore;
    and each sink's annotated wire delay."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    spelling = spelled(design, corner)
    nets = {row["net"]: row["driver"] for row in table(design, corner, "pi")}
    sinks = sorted({(row["net"], row["sink"]) for row in table(design, corner, "elmore")})
    lines = [f"set library {ROOT / 'build' / 'lib' / f'cerise_{corner}.lib'}", f"set verilog {verilog_of(design)}",
             f"set top {top_of(design)}", f"set parasitics {REDUCED / corner / f'{design}.{way}'}", f"set way {way}",
             f"set black_boxes {1 if design in UNLINKED else 0}",
             f"source {ROOT / 'tcl' / 'load_case.tcl'}", "set_cmd_units -time ps -capacitance fF -digits 6"]
    for net, driver in nets.items():
        name = pin(spelling.get(driver, driver))
        lines.append(f"set d [sta::get_port_pin_error driver {name}]")
        for edge in ("rise", "fall"):
            for side in ("max", "min"):
                lines += [f'puts "begin {driver} {edge} {side}"',
                          # An input port starts its paths: -rise_through does not pick its edge.
                          f"report_checks -path_delay {side} -unconstrained -{edge}_{'through' if ':' in driver else 'from'} "
                          f"{name} -fields {{capacitance}} -digits 6", 'puts "end"',
                          f'puts "pi {driver} {edge} {side} [sta::find_pi_elmore $d {edge} {side}]"']
    for net, sink in sinks:
        driver = nets[net]
        name = pin(spelling.get(driver, driver))
        load = pin(spelling.get(sink, sink))
        lines += [f"set d [sta::get_port_pin_error driver {name}]", f"set l [sta::get_port_pin_error load {load}]"]
        for edge in ("rise", "fall"):
            for side in ("max", "min"):
                lines.append(f'puts "elmore {driver} {sink} {edge} {side} [sta::find_elmore $d $l {edge} {side}]"')
            lines.append(f'puts "wire {driver} {sink} {edge} [get_property [get_timing_edges -from {name} -to {load}] '
                         f'delay_max_{edge}]"')
    script = Path(tmp) / f"{design}_{corner}_{way}.tcl"
    script.write_text("\n".join(lines) + "\n")
    done = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    return str(tmp_path_factory.mktemp("sta"))


# A design with an unbuilt cell links with a black box for it: that one warning, naming the cell, is allowed.
BLACK_BOX = re.compile(r"Warning 198: .* module (" + "|".join(sorted(UNBUILT)) + r") not found\. Creating black box")


def clean(code, log):
    problems = [line for line in log.splitlines() if re.match(r"\s*(Warning|Error)", line) and not BLACK_BOX.search(line)]
    return code == 0 and not problems, problems[:5] or log[-400:]


def loads(log):
    """{(driver node, edge, side): fF}: the Cap column of the driver's line in each report_checks path."""
    found = {}
    for driver, edge, side, block in re.findall(r"^begin (\S+) (rise|fall) (max|min)\n(.*?)^end$", log, re.M | re.S):
        for cap, mark, where in re.findall(r"^\s+(\d+\.\d+)\s+\d+\.\d+\s+\d+\.\d+\s+([\^v])\s+(\S+)\s+\(", block, re.M):
            if where.replace("\\", "") == driver.replace(":", "/") and mark == ("^" if edge == "rise" else "v"):
                found[driver, edge, side] = float(cap)
                break
    return found


def stored(log, kind):
    """pi: {(driver, edge, side): (C2 F, R ohm, C1 F) or ()}; elmore: {(driver, sink, edge, side): s}; wire: ps."""
    if kind == "pi":
        return {(driver, edge, side): tuple(float(word) for word in rest.split())
                for driver, edge, side, rest in re.findall(r"^pi (\S+) (rise|fall) (max|min) ?(.*)$", log, re.M)}
    if kind == "elmore":
        return {(driver, sink, edge, side): float(value) for driver, sink, edge, side, value in
                re.findall(r"^elmore (\S+) (\S+) (rise|fall) (max|min) (\S+)$", log, re.M)}
    return {(driver, sink, edge): float(value) for driver, sink, edge, value in
            re.findall(r"^wire (\S+) (\S+) (rise|fall) (\S+)$", log, re.M)}


@pytest.mark.parametrize("way", WAYS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("design", DESIGNS)
def test_opensta_reads_every_reduced_file(design, corner, way, scratch):
    """Every written SPEF, Tcl and SDF, of every case and the routed fixture at every corner, with no Warning or Error."""
    ok, problems = clean(*sta_run(design, corner, way, scratch))
    assert ok, problems


def nets_of(design, corner, edge, way):
    """The pi rows of an edge that a way carries: the SPEF has no *R_NET for a net driven by an input port."""
    return [row for row in table(design, corner, "pi") if row["edge"] == edge and (way == "tcl" or ":" in row["driver"])]


# The reduced SPEF holds the pi for rising, max paths only; the Tcl holds every edge and side.
HELD = [("spef", "rise", "max")] + [("tcl", edge, side) for edge in ("rise", "fall") for side in ("max", "min")]


@pytest.mark.parametrize("way, edge, side", HELD)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("design", DESIGNS)
def test_opensta_load_is_y1(design, corner, way, edge, side, scratch):
    """The load OpenSTA puts on each net's driver is the net's y1 within 1 %, on each edge and side that the way holds."""
    found = loads(sta_run(design, corner, way, scratch)[1])
    rows = nets_of(design, corner, edge, way)
    assert rows
    for row in rows:
        key = (row["driver"], edge, side)
        assert key in found, f"no {side} path through {row['driver']} {edge}"
        assert found[key] == pytest.approx(float(row["y1_ff"]), rel=0.01, abs=0), key


@pytest.mark.parametrize("way, edge, side", HELD)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("design", DESIGNS)
def test_opensta_holds_the_written_pi_and_elmore(design, corner, way, edge, side, scratch):
    """OpenSTA's stored pi of every net, and Elmore of every sink, equal the pi and wire Elmore tables (6 digits)."""
    log = sta_run(design, corner, way, scratch)[1]
    pis, elmores = stored(log, "pi"), stored(log, "elmore")
    for row in nets_of(design, corner, edge, way):
        near, resistance, far = pis[row["driver"], edge, side]
        assert (near / FF, resistance, far / FF) == (pytest.approx(float(row["c_near_ff"]), rel=1e-5, abs=1e-9),
                                                     pytest.approx(float(row["r_pi_ohm"]), rel=1e-5, abs=1e-9),
                                                     pytest.approx(float(row["c_far_ff"]), rel=1e-5, abs=1e-9)), row["net"]
    drivers = {row["net"]: row["driver"] for row in nets_of(design, corner, edge, way)}
    rows = [row for row in table(design, corner, "elmore") if row["edge"] == edge and row["net"] in drivers]
    assert rows
    for row in rows:
        key = (drivers[row["net"]], row["sink"], edge, side)
        assert elmores[key] / PS == pytest.approx(float(row["wire_elmore_ps"]), rel=1e-5, abs=0), key


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss brief:miss:rspf_falling_arc: OpenSTA's RSPF reader files the pi under the rising "
                          "edge and max paths only, so a falling or a min path sees the sinks' pin capacitance")
@pytest.mark.parametrize("edge, side", [("fall", "max"), ("rise", "min"), ("fall", "min")])
def test_opensta_load_is_y1_on_the_spef_path_falling_or_min(edge, side, scratch):
    found = loads(sta_run("repeated_a", "tt_27", "spef", scratch)[1])
    for row in nets_of("repeated_a", "tt_27", edge, "spef"):
        assert found[row["driver"], edge, side] == pytest.approx(float(row["y1_ff"]), rel=0.01, abs=0)


@pytest.mark.parametrize("edge, side", [("fall", "max"), ("rise", "min"), ("fall", "min")])
def test_the_spef_path_falls_back_to_pin_capacitance(edge, side, scratch):
    """What the listed miss measures: repeated_a's drv/Y carries the repeater's A pin alone, its Liberty capacitance
    of the edge (the timing capacitance at the reference slew), not y1; a change in OpenSTA shows here."""
    found = loads(sta_run("repeated_a", "tt_27", "spef", scratch)[1])
    cap = reduce.drivers.Driver(ROOT / "build" / "drivers" / "tt_27" / "sg13g2_buf_8.toml").timing_cap(
        "A", edge, reduce.characterise.REFERENCE_SLEW)
    assert found["drv:Y", edge, side] == pytest.approx(cap / FF, rel=1e-4, abs=0)
    assert stored(sta_run("repeated_a", "tt_27", "spef", scratch)[1], "pi")["drv:Y", edge, side] == ()


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("design", DESIGNS)
def test_sdf_interconnect_reads_back(design, corner, scratch):
    """Every sink: OpenSTA's annotated wire delay from the SDF equals the written wire Elmore, on both edges."""
    read = stored(sta_run(design, corner, "sdf", scratch)[1], "wire")
    drivers = {row["net"]: row["driver"] for row in table(design, corner, "pi")}
    rows = table(design, corner, "elmore")
    assert rows
    for row in rows:
        key = (drivers[row["net"]], row["sink"], row["edge"])
        assert key in read, key
        assert read[key] == pytest.approx(float(row["wire_elmore_ps"]), rel=2e-6, abs=1e-6), key
    # Every INTERCONNECT of the file is one of the sinks above, each once.
    written = re.findall(r"\(INTERCONNECT (\S+) (\S+) ", (REDUCED / corner / f"{design}.sdf").read_text())
    assert len(written) == len(set(written)) == len({(drivers[row["net"]], row["sink"]) for row in rows})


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
