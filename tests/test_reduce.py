import csv
from pathlib import Path

import pytest

from cerise import drivers, reduce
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
    """long_a at ss_125: stage = d0 + Rd (SPEF wire C + the sink's edge capacitance) + wire Elmore.

    The driver is sg13g2_buf_8 A (positive unate); the sink is sg13g2_nand2b_2 B. The wire Elmore
    itself is checked against a second path in test_model.py.
    """
    (row,) = [row for row in rows("ss_125", "long_a") if row["edge"] == edge]
    folder = ROOT / "build" / "drivers" / "ss_125"
    rd, d0 = drivers.Driver(folder / "sg13g2_buf_8.toml").model("A", "positive_unate", edge)
    sink = drivers.Driver(folder / "sg13g2_nand2b_2.toml").cap("B", edge)
    wire_c = sum(spef.read(ROOT / "tests" / "cases" / "long_a.spef").nets["n0"].caps.values())
    hand = d0 + rd * (wire_c + sink) + float(row["wire_elmore_ps"]) * PS
    assert float(row["stage_elmore_ps"]) * PS == pytest.approx(hand, rel=1e-5)


def test_rows_cover_every_sink():
    table = rows("tt_27", "tree_c")
    assert {row["edge"] for row in table} == {"rise", "fall"}
    for row in table:
        assert float(row["wire_elmore_ps"]) > 0 and float(row["stage_elmore_ps"]) > float(row["wire_elmore_ps"])
    repeated = rows("tt_27", "repeated_a")
    assert {row["net"] for row in repeated} == {"n0", "n1"}
    assert any(row["sink"] == "rep:A" for row in repeated)


def test_a_driver_without_a_model_leaves_the_stage_empty_and_says_why(tmp_path):
    """sg13g2_ebufn_2 has no driver model yet: its stage Elmore is empty, with the reason; the wire Elmore stands."""
    text = (ROOT / "tests" / "cases" / "short_a.spef").read_text()
    path = tmp_path / "x.spef"
    path.write_text(text.replace("drv:Y O *D sg13g2_nand2b_2", "drv:Z O *D sg13g2_ebufn_2").replace("drv:Y", "drv:Z"))
    files = {p.stem: drivers.Driver(p) for p in (ROOT / "build" / "drivers" / "tt_27").glob("*.toml")}
    cells = reduce.logic.load_cells(ports=reduce.characterise_ports())
    recipe = {"name": "x", "class": "short", "driver": ["sg13g2_ebufn_2", "A"]}
    found = reduce.elmore_rows(recipe, path, "tt_27", files, cells)
    assert len(found) == 2
    for row in found:
        assert row[8] == "" and "no driver model of sg13g2_ebufn_2" in row[9] and float(row[7]) > 0
