import json
import re
import shutil
from pathlib import Path

import pytest

from cerise import characterise, drivers, kit as kitmod, logic, outputs
from cerise.spice import measure, pool
from cerise.units import FF, PS

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELL = "sg13g2_ebufn_2"


def ebufn(kit):
    return logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))[CELL]


# ARCS

def test_the_three_state_arcs_of_ebufn():
    """TE_B falling enables Z (negative unate), rising disables it; Liberty's edges: enable rise drives 1,
    disable rise leaves 0 for Z."""
    arcs = {(arc.kind, arc.out_edge): arc for arc in logic.load_cells()[CELL].three_state_arcs()}
    assert set(arcs) == {(kind, edge) for kind in ("three_state_enable", "three_state_disable") for edge in ("rise", "fall")}
    assert arcs["three_state_enable", "rise"].levels == {"A": 1} and arcs["three_state_enable", "rise"].in_edge == "fall"
    assert arcs["three_state_disable", "rise"].levels == {"A": 0} and arcs["three_state_disable", "rise"].in_edge == "rise"
    assert arcs["three_state_enable", "fall"].sense == "negative_unate"
    assert arcs["three_state_disable", "fall"].sense == "positive_unate" and arcs["three_state_disable", "fall"].driven == 1
    assert logic.load_cells()["sg13g2_buf_8"].three_state_arcs() == []


def test_a_three_state_expression_of_two_pins_fails(tmp_path):
    cell = logic.load_cells()[CELL]
    odd = logic.Cell(cell.name, cell.ports, cell.output, cell.function, "TE_B&A", cell.max_capacitance, cell.pins)
    with pytest.raises(logic.FunctionError, match="is not one input pin"):
        odd.three_state_arcs()


# ADDED SLEWS

def cell_with(slews):
    cell = logic.load_cells()[CELL]
    return logic.Cell(cell.name, cell.ports, cell.output, cell.function, cell.three_state, cell.max_capacitance,
                      cell.pins, True, added_slews=tuple(value * 1e-12 for value in slews))


def test_an_added_slew_joins_the_grid_in_order():
    slews = characterise.slews_for(cell_with([2130.0, 25.0]))
    assert len(slews) == len(characterise.SLEWS) + 2 and list(slews) == sorted(slews)


@pytest.mark.parametrize("slew", [18.5, 2507.5, 96.6, 18.6])
def test_an_added_slew_off_the_grid_or_on_a_point_fails(slew):
    with pytest.raises(logic.FunctionError, match="is not inside the grid and off its points"):
        characterise.slews_for(cell_with([slew]))


@pytest.mark.parametrize("value", ["[-5.0]", "[\"fast\"]", "2130.0", "[true]"])
def test_a_garbled_added_slews_entry_fails(tmp_path, value):
    text = (ROOT / "cerise" / "cells.toml").read_text().replace("added_slews = [2130.0]", f"added_slews = {value}")
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(logic.FunctionError, match="added_slews"):
        logic.load_cells(path)


# DECKS AGAINST DECKS WRITTEN HERE

def plain_deck(kit, corner, cell, body, measures, stop):
    """A deck written out here, not from a template: the kit's models and netlist, the cell, and body."""
    ports = " ".join(port.lower() for port in cell.ports)
    return "\n".join([f"* test deck: {CELL}", kit.model_lines(corner), f".include {kit.cell_spice}",
                      f".temp {corner.temp:g}", f".option method=gear reltol=1e-6", f"vvdd vdd 0 {corner.vdd:g}",
                      "vvss vss 0 0", f"xdut {ports} {CELL}", body, *measures, ".control", "set num_threads=1",
                      f"tran 1e-12 {stop:g} 0 1e-12", "quit", ".endc", ".end", ""])


LOAD = 50e-15  # F, off the load grid
SLEW = characterise.REFERENCE_SLEW  # s


def test_enable_starts_from_the_rail_against_a_deck_written_here(kit, runner):
    """The enable deck's Z is at 0 V when TE_B starts to fall (A = 1, so Z rises), and its delay equals that of a
    deck written here, which starts Z at 0 V by an initial condition in place of the hold switch (1 %)."""
    corner = kitmod.corner("tt_27")
    cell = ebufn(kit)
    assert LOAD not in characterise.loads_for(cell)
    arc = next(arc for arc in cell.three_state_arcs() if (arc.kind, arc.out_edge) == ("three_state_enable", "rise"))
    ramp = measure.ramp_time(SLEW)
    body = "\n".join([f"vside_a a 0 {corner.vdd:g}", f"vin te_b 0 pwl(0 {corner.vdd:g} 10p {corner.vdd:g} "
                      f"{10e-12 + ramp!r} 0)", f"cload z 0 {LOAD!r}", ".ic v(z)=0"])
    measures = [f".meas tran tin when v(te_b)={corner.vdd / 2:g} fall=1", f".meas tran t50 when v(z)={corner.vdd / 2:g} rise=1"]
    product, plain = runner.run([characterise.three_state_job(kit, corner, cell, arc, SLEW, (LOAD,)),
                                 pool.Job(plain_deck(kit, corner, cell, body, measures, 3e-9), needs=("tin", "t50"))])
    (point,) = product["points"]
    assert abs(point["vstart"]) < 0.01 * corner.vdd
    assert point["t50"] - point["tin"] == pytest.approx(plain["head"]["t50"] - plain["head"]["tin"], rel=0.01, abs=0)


def test_disable_threshold_against_a_deck_written_here(kit, runner):
    """The disable deck's delay for 1 to Z (A = 1, pull to ground) is where Z falls through vdd / 2, as a deck written
    here with the same pull resistor measures it (0.5 %); the output starts within 15 % of vdd of its rail."""
    corner = kitmod.corner("tt_27")
    cell = ebufn(kit)
    arc = next(arc for arc in cell.three_state_arcs() if (arc.kind, arc.out_edge) == ("three_state_disable", "fall"))
    ramp = measure.ramp_time(SLEW)
    body = "\n".join([f"vside_a a 0 {corner.vdd:g}", f"vin te_b 0 pwl(0 0 10p 0 {10e-12 + ramp!r} {corner.vdd:g})",
                      f"cload z 0 {LOAD!r}", f"rpull z vss {characterise.PULL:g}"])
    measures = [f".meas tran tin when v(te_b)={corner.vdd / 2:g} rise=1", f".meas tran t50 when v(z)={corner.vdd / 2:g} fall=1"]
    product, plain = runner.run([characterise.three_state_job(kit, corner, cell, arc, SLEW, (LOAD,)),
                                 pool.Job(plain_deck(kit, corner, cell, body, measures, 6e-9), needs=("tin", "t50"))])
    (point,) = product["points"]
    assert corner.vdd - point["vstart"] < 0.15 * corner.vdd
    assert point["t50"] - point["tin"] == pytest.approx(plain["head"]["t50"] - plain["head"]["tin"], rel=0.005, abs=0)


# WRITTEN VIEWS

def cell_block(corner):
    text = (BUILD / "lib" / f"cerise_{corner}.lib").read_text()
    start = text.index(f"cell ({CELL})")
    return text[start:text.index("\n  cell (", start) if "\n  cell (" in text[start:] else len(text)]


@pytest.mark.parametrize("corner", ["ff_m40", "tt_27", "ss_125"])
def test_the_library_holds_the_three_state_groups(corner):
    block = cell_block(corner)
    assert 'three_state : "TE_B";' in block
    groups = re.findall(r'related_pin : "(\w+)";\s+timing_sense : (\w+);\s+timing_type : (\w+);', block)
    assert sorted(groups) == [("A", "positive_unate", "combinational"), ("TE_B", "negative_unate", "three_state_enable"),
                              ("TE_B", "positive_unate", "three_state_disable")]
    z = block[block.index("pin (Z)"):]
    assert re.search(r"capacitance : \d", z.split("timing ()")[0])


def test_the_driver_file_says_the_three_state_arcs_have_no_model():
    driver = drivers.Driver(BUILD / "drivers" / "tt_27" / f"{CELL}.toml")
    assert {(pin, sense) for pin, sense, *_ in driver.arcs} == {("A", "positive_unate")}
    assert "no driver model" in (BUILD / "drivers" / "tt_27" / f"{CELL}.toml").read_text().split("three_state_arcs = ")[1]


def test_a_stored_three_state_result_reads_back_and_a_garbled_one_fails(kit, tmp_path):
    cell = ebufn(kit)
    result = outputs.load(BUILD / "results", "tt_27", cell)
    kinds = sorted(group.timing_type for group in result.groups)
    assert kinds == ["combinational", "three_state_disable", "three_state_enable"]
    shutil.copytree(BUILD / "results" / "tt_27", tmp_path / "tt_27")
    path = tmp_path / "tt_27" / f"{CELL}.json"
    data = json.loads(path.read_text())
    for group in data["groups"]:
        if group["timing_type"] == "three_state_enable":
            group["sense"] = "positive_unate"
    path.write_text(json.dumps(data))
    with pytest.raises(outputs.OutputError, match="three_state_enable is not an arc of the cell"):
        outputs.load(tmp_path, "tt_27", cell)
