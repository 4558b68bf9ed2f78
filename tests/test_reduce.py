import csv
from pathlib import Path

import pytest

from cerise import characterise, drivers, reduce
from cerise.formats import spef
from cerise.units import PS

ROOT = Path(__file__).resolve().parent.parent


def rows(corner, case):
    path = ROOT / "build" / "reduced" / corner / f"{case}.elmore.csv"
    assert path.is_file(), f"{path} is missing: run `cerise reduce` first"
    with open(path) as stream:
        return list(csv.DictReader(stream))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_stage_elmore_of_long_a_by_hand(edge):
    """long_a at ss_125: stage = d0 + Rd (SPEF wire C + the sink's timing capacitance) + wire Elmore.

    The sink's timing capacitance is its charge to its own 50 % at the reference slew, for its edge.

    The driver is sg13g2_buf_8 A (positive unate); the sink is sg13g2_nand2b_2 B. The wire Elmore
    itself is checked against a second path in test_model.py.
    """
    (row,) = [row for row in rows("ss_125", "long_a") if row["edge"] == edge]
    folder = ROOT / "build" / "drivers" / "ss_125"
    rd, d0 = drivers.Driver(folder / "sg13g2_buf_8.toml").model("A", "positive_unate", edge)
    sink = drivers.Driver(folder / "sg13g2_nand2b_2.toml").timing_cap("B", edge, characterise.REFERENCE_SLEW)
    wire_c = sum(spef.read(ROOT / "tests" / "cases" / "long_a.spef").nets["n0"].caps.values())
    hand = d0 + rd * (wire_c + sink) + float(row["wire_elmore_ps"]) * PS
    assert float(row["stage_elmore_ps"]) * PS == pytest.approx(hand, rel=1e-5, abs=0)


def test_rows_cover_every_sink():
    table = rows("tt_27", "tree_c")
    assert {row["edge"] for row in table} == {"rise", "fall"}
    for row in table:
        assert float(row["wire_elmore_ps"]) > 0 and float(row["stage_elmore_ps"]) > float(row["wire_elmore_ps"])
    repeated = rows("tt_27", "repeated_a")
    assert {row["net"] for row in repeated} == {"n0", "n1"}
    assert any(row["sink"] == "rep:A" for row in repeated)


def test_a_driver_without_a_model_leaves_the_stage_empty_and_says_why(tmp_path):
    """A driver file with no arcs (nand2b_2's, its [[arcs]] cut, as a cell left out of a corner has it): the stage
    Elmore is empty, with the reason; the wire Elmore stands."""
    path = tmp_path / "x.spef"
    path.write_text((ROOT / "tests" / "cases" / "short_a.spef").read_text())
    path.with_suffix(".v").write_text((ROOT / "tests" / "cases" / "short_a.v").read_text())
    folder = ROOT / "build" / "drivers" / "tt_27"
    files = {p.stem: drivers.Driver(p) for p in folder.glob("*.toml")}
    text = (folder / "sg13g2_nand2b_2.toml").read_text()
    bare = tmp_path / "sg13g2_nand2b_2.toml"
    bare.write_text(text[:text.index("[[arcs]]")])
    files["sg13g2_nand2b_2"] = drivers.Driver(bare)
    cells = reduce.logic.load_cells(ports=reduce.characterise_ports())
    recipe = {"name": "x", "class": "short", "driver": ["sg13g2_nand2b_2", "B"]}
    found = reduce.elmore_rows(recipe, path, "tt_27", files, cells)
    assert len(found) == 2
    for row in found:
        assert row[8] == "" and "no driver model of sg13g2_nand2b_2" in row[9] and float(row[7]) > 0


# A SPEF FILE OF A DESIGN

HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "d"
*DESIGN_FLOW "PIN_CAP NONE"
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*PORTS
a I
"""


def dnet(name, driver, sink, driver_cell="sg13g2_buf_8", sink_cell="sg13g2_nand2b_2", sink_pin="B", cap="3"):
    return (f"*D_NET {name} {cap}\n*CONN\n*I {driver} O *D {driver_cell}\n*I {sink}:{sink_pin} I *D {sink_cell}\n"
            f"*CAP\n1 {name}:1 {cap}\n*RES\n1 {driver} {name}:1 100\n2 {name}:1 {sink}:{sink_pin} 200\n*END\n")


DESIGN = (HEADER + "*D_NET a 1\n*CONN\n*P a I\n*I u:A I *D sg13g2_buf_8\n*CAP\n1 u:A 1\n*RES\n1 a u:A 50\n*END\n"
          + dnet("good", "u:X", "v") + dnet("bad", "w:X", "x").replace("2 bad:1 x:B 200", "2 bad:1 x:B -200")
          + dnet("odd", "y:X", "z", sink_cell="sg13g2_dfrbpq_1", sink_pin="D"))


def files_at(corner):
    return {p.stem: drivers.Driver(p) for p in (ROOT / "build" / "drivers" / corner).glob("*.toml")}


def table(path):
    with open(path) as stream:
        return list(csv.DictReader(stream))


def test_a_file_is_reduced_net_by_net(tmp_path):
    """Good nets are written, the malformed one is refused by name and line and fails the command, the one with an
    unmeasured cell is listed with it; the input port drives as an ideal source."""
    path = tmp_path / "design.spef"
    path.write_text(DESIGN)
    said = []
    code = reduce.reduce_spef_file(path, ["tt_27"], ROOT / "build" / "drivers", tmp_path / "out", say=said.append)
    assert code == 1
    nets = {row["net"]: row for row in table(tmp_path / "out" / "tt_27" / "design.nets.csv")}
    assert {name: row["status"] for name, row in nets.items()} == {"a": "reduced", "good": "reduced", "odd": "unmodelled",
                                                                   "bad": "refused"}
    assert "design.spef:36: " in nets["bad"]["note"] and "resistor 2 -200" in nets["bad"]["note"]
    assert "sg13g2_dfrbpq_1" in nets["odd"]["note"]
    assert any("refused" in line and "net bad" in line for line in said)
    assert any(line.startswith("unmodelled: net odd") for line in said)
    rows = table(tmp_path / "out" / "tt_27" / "design.elmore.csv")
    assert {row["net"] for row in rows} == {"a", "good"}
    (port,) = [row for row in rows if row["net"] == "a" and row["edge"] == "rise"]
    assert port["stage_elmore_ps"] == port["wire_elmore_ps"] and "input port a, an ideal source" in port["note"]


def test_unmodelled_nets_alone_do_not_fail(tmp_path):
    path = tmp_path / "design.spef"
    path.write_text(HEADER + dnet("good", "u:X", "v") + dnet("odd", "y:X", "z", sink_cell="sg13g2_dfrbpq_1", sink_pin="D"))
    assert reduce.reduce_spef_file(path, ["tt_27"], ROOT / "build" / "drivers", tmp_path / "out", say=lambda text: None) == 0


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_stage_elmore_of_a_file_net_by_hand(tmp_path, edge):
    """net good at tt_27: a buf_8 (one arc, A positive unate) into nand2b_2 B through 100 + 200 ohm, 3 fF at the middle.

    Hand: wire = 100 (3 fF + C_B) + 200 C_B; stage = d0 + Rd (3 fF + C_B) + wire; C_B is B's timing capacitance
    of the edge at the reference slew.
    """
    path = tmp_path / "design.spef"
    path.write_text(HEADER + dnet("good", "u:X", "v"))
    files = files_at("tt_27")
    cells = reduce.logic.load_cells(ports=reduce.characterise_ports())
    result = reduce.reduce_file(path, "tt_27", files, cells)
    (row,) = [row for row in result.rows if row[4] == edge]
    sink = files["sg13g2_nand2b_2"].timing_cap("B", edge, characterise.REFERENCE_SLEW)
    rd, d0 = files["sg13g2_buf_8"].model("A", "positive_unate", edge)
    wire = 100 * (3e-15 + sink) + 200 * sink
    assert float(row[6]) * PS == pytest.approx(wire, rel=1e-5, abs=0)
    assert float(row[7]) * PS == pytest.approx(d0 + rd * (3e-15 + sink) + wire, rel=1e-5, abs=0)
    assert row[5] == row[8] == "A positive_unate" and row[9] == row[7]


def test_fastest_arc_of_a_file_net_by_hand(tmp_path):
    """A mux2_2 driver at tt_27: the slowest and the fastest of its arcs, each d0 + Rd (3 fF + C_B) + wire by hand."""
    path = tmp_path / "design.spef"
    path.write_text(HEADER + dnet("good", "u:X", "v", driver_cell="sg13g2_mux2_2"))
    files = files_at("tt_27")
    cells = reduce.logic.load_cells(ports=reduce.characterise_ports())
    (row,) = [row for row in reduce.reduce_file(path, "tt_27", files, cells).rows if row[4] == "rise"]
    load = 3e-15 + files["sg13g2_nand2b_2"].timing_cap("B", "rise", characterise.REFERENCE_SLEW)
    mux = files["sg13g2_mux2_2"]
    delays = {f"{pin} {sense}": mux.model(pin, sense, "rise")[1] + mux.model(pin, sense, "rise")[0] * load
              for pin, sense, edge, *_ in mux.arcs if edge == "rise"}
    assert len(delays) >= 2 and row[5] == max(delays, key=delays.get) and row[8] == min(delays, key=delays.get)
    wire = float(row[6]) * PS
    assert float(row[7]) * PS == pytest.approx(delays[row[5]] + wire, rel=1e-5, abs=0)
    assert float(row[9]) * PS == pytest.approx(delays[row[8]] + wire, rel=1e-5, abs=0)


class Arcs:
    """A driver file with arcs for output rise: (pin, sense, Rd ohm, d0 s)."""

    def __init__(self, *arcs):
        self.path = "fake.toml"
        self.arcs = [(pin, sense, "rise") for pin, sense, _, _ in arcs]
        self.values = {(pin, sense): (rd, d0) for pin, sense, rd, d0 in arcs}

    def model(self, pin, sense, edge):
        return self.values[pin, sense]


FAST = ("A", "positive_unate", 1000.0, 10e-12)
SLOW = ("B", "negative_unate", 1000.0, 12e-12)
STEEP = ("A", "positive_unate", 2000.0, 10e-12)  # 30 ps at 10 fF
FLAT = ("B", "negative_unate", 1000.0, 25e-12)  # 35 ps at 10 fF


@pytest.mark.parametrize("arcs, slowest, fastest", [
    ((FAST, SLOW), "B", "A"),
    ((SLOW, FAST), "B", "A"),
    ((STEEP, FLAT), "B", "A"),
    ((FLAT, STEEP), "B", "A"),
    ((FAST, ("B", "negative_unate", 1000.0, 10e-12)), "A", "A"),
])
def test_arc_bounds_take_the_largest_and_least_delay_in_either_order(arcs, slowest, fastest):
    """At 10 fF, d0 + Rd C: equal delays keep the first in the file."""
    found = reduce.arc_bounds(Arcs(*arcs), "rise", 10e-15)
    assert (found[0][0], found[1][0]) == (slowest, fastest)


@pytest.mark.parametrize("load, slowest", [(14.9e-15, "B"), (15.1e-15, "A")])
def test_arc_bounds_cross_with_the_load(load, slowest):
    """STEEP and FLAT cross at C* = (25 - 10) ps / (2000 - 1000) ohm = 15 fF: just below, FLAT; just above, STEEP."""
    assert reduce.arc_bounds(Arcs(STEEP, FLAT), "rise", load)[0][0] == slowest
    assert reduce.arc_bounds(Arcs(FLAT, STEEP), "rise", load)[0][0] == slowest


def test_arc_bounds_skip_tied_pins():
    assert reduce.arc_bounds(Arcs(FAST, SLOW), "rise", 10e-15, tied={"B": 0}) == (("A", "positive_unate"),) * 2
    with pytest.raises(drivers.FitError, match="no arc for output rise from an input that is not tied"):
        reduce.arc_bounds(Arcs(FAST, SLOW), "rise", 10e-15, tied={"A": 1, "B": 0})


def test_reduce_command_line_checks(tmp_path, capsys):
    from cerise import cli
    case = tmp_path / "long_a.spef"
    case.write_text(HEADER + dnet("good", "u:X", "v"))
    assert cli.main(["reduce", "--spef", str(case), "--corner", "tt_27"]) == 2
    assert "has the name of a case" in capsys.readouterr().err
    assert cli.main(["reduce", "--net", "good"]) == 2
    assert "go with --spef" in capsys.readouterr().err
    assert cli.main(["reduce", "--spef", str(tmp_path / "none.spef"), "--corner", "tt_27", "--out", str(tmp_path)]) == 2
    assert "cannot be read" in capsys.readouterr().err


def test_one_net_of_a_file(tmp_path):
    path = tmp_path / "design.spef"
    path.write_text(DESIGN)
    out = tmp_path / "out"
    code = reduce.reduce_spef_file(path, ["tt_27"], ROOT / "build" / "drivers", out, only="good", say=lambda text: None)
    assert code == 0
    assert {row["net"] for row in table(out / "tt_27" / "design.nets.csv")} == {"good"}


def test_a_missing_corner_writes_no_table(tmp_path):
    """Driver files of tt_27 only: reducing tt_27 and ss_125 fails on ss_125 and writes no tt_27 table either."""
    import shutil
    shutil.copytree(ROOT / "build" / "drivers" / "tt_27", tmp_path / "drivers" / "tt_27")
    path = tmp_path / "design.spef"
    path.write_text(HEADER + dnet("good", "u:X", "v"))
    with pytest.raises(drivers.FitError, match="no driver file of .* at ss_125"):
        reduce.reduce_spef_file(path, ["tt_27", "ss_125"], tmp_path / "drivers", tmp_path / "out", say=lambda text: None)
    assert not (tmp_path / "out").exists()
