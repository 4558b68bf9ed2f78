import dataclasses
import json
import re
import shutil
from pathlib import Path

import pytest

from cerise import characterise, drivers, kit as kitmod, logic, outputs, pending, tools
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


@pytest.mark.parametrize("slews", [[18.5], [2507.5], [96.6], [18.6], [96.65], [2130.0, 2130.05]])
def test_an_added_slew_off_the_grid_or_near_a_point_fails(slews):
    with pytest.raises(logic.FunctionError, match="is not inside the grid and 0.1 ps or more off its points"):
        characterise.slews_for(cell_with(slews))


@pytest.mark.parametrize("slews", [[18.71], [96.71], [2130.0, 2130.11]])
def test_an_added_slew_just_inside_the_limits_is_taken(slews):
    assert len(characterise.slews_for(cell_with(slews))) == len(characterise.SLEWS) + len(slews)


@pytest.mark.parametrize("entry, said", [
    ('left_out = [{pin = "TE_B", arc = "three_state_enable", corner = "tt_27"}]', "give pin, arc, corner and error"),
    ('left_out = [{pin = "Q", arc = "three_state_enable", corner = "tt_27", error = "5 %"}]', "is no input"),
    ('left_out = [{pin = "TE_B", arc = "three_state_enable", corner = "tt_27", error = "too slow"}]', "no measured figure"),
    ('left_out = [{pin = "TE_B", arc = "three_state_hold", corner = "tt_27", error = "5 %"}]', "is not a three-state group"),
    ('left_out = [{pin = "A", arc = "positive_unate", corner = "tt_27", error = "5 %"}]', "is not a three-state group"),
])
def test_a_garbled_left_out_entry_fails(tmp_path, entry, said):
    text = (ROOT / "cerise" / "cells.toml").read_text()
    start = text.index("left_out = [{")
    text = text[:start] + entry + text[text.index("\n", start):]
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(logic.FunctionError, match=said):
        logic.load_cells(path)


def test_a_left_out_entry_of_an_unknown_corner_stops_the_run(tmp_path, monkeypatch, capsys):
    from cerise import cli
    real = logic.load_cells

    def typo(*args, **kwargs):
        cells = real(*args, **kwargs)
        cell = cells[CELL]
        cells[CELL] = dataclasses.replace(cell, left_out=((cell.left_out[0][0], cell.left_out[0][1], "tt_72", "5 %"),))
        return cells

    monkeypatch.setattr(logic, "load_cells", typo)
    assert cli.main(["characterise", "--build", str(tmp_path / "build"), "--corner", "tt_27"]) == 2
    assert "tt_72" in capsys.readouterr().err and not (tmp_path / "build").exists()


# START AND SWAY

def runs_at(level):
    return [{"points": [{"vstart": level}]}]


@pytest.mark.parametrize("kind, edge, level, ok", [
    ("three_state_enable", "rise", 0.0599, True), ("three_state_enable", "rise", 0.0601, False),
    ("three_state_enable", "fall", 1.1401, True), ("three_state_enable", "fall", 1.1399, False),
    ("three_state_disable", "fall", 1.0201, True), ("three_state_disable", "fall", 1.0199, False),
    ("three_state_disable", "rise", 0.1799, True), ("three_state_disable", "rise", 0.1801, False),
])
def test_the_start_check_just_inside_and_past_its_limit(kind, edge, level, ok):
    """At 1.2 V: an enable starts within 5 % of vdd (0.06 V) of its rail, a disable within 15 % (0.18 V)."""
    arc = next(arc for arc in logic.load_cells()[CELL].three_state_arcs() if (arc.kind, arc.out_edge) == (kind, edge))
    if ok:
        characterise.check_start(runs_at(level), arc, 1.2)
    else:
        with pytest.raises(characterise.InputError, match="the output starts at"):
            characterise.check_start(runs_at(level), arc, 1.2)


def sway_run(twice):
    """A run() for pull_sway: each disable job at twice the resistor gives a delay of twice[edge] s."""
    def run(jobs):
        return [{"points": [{"tin": 0.0, "t50": twice["rise" if "rise" in job.name else "fall"],
                             "tin20": 0.0, "tin80": characterise.REFERENCE_SLEW}]} for job in jobs]
    return run


@pytest.mark.parametrize("rise, fall, missed", [
    (104.9e-12, 95.1e-12, []), (105.1e-12, 100e-12, ["rise"]), (100e-12, 94.9e-12, ["fall"]), (94.9e-12, 105.2e-12, ["rise", "fall"]),
])
def test_the_pull_sway_just_inside_and_past_the_table_bound(kit, rise, fall, missed):
    """Base delays 100 ps: twice the resistor may move each edge by 5 % (5 ps; 2 ps is less), in either direction."""
    cell = ebufn(kit)
    arcs = [arc for arc in cell.three_state_arcs() if arc.kind == "three_state_disable"]
    slews, loads = characterise.SLEWS, characterise.loads_for(cell)
    import numpy as np
    delay = {edge: np.full((len(slews), len(loads)), 100e-12) for edge in ("rise", "fall")}
    found = characterise.pull_sway(sway_run({"rise": rise, "fall": fall}), kit, kitmod.corner("tt_27"), cell, arcs,
                                   slews, loads, delay)
    assert [text.split(":")[0] for text in found] == missed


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
    """Z is three-state on TE_B with its off capacitance; A to Z and the enable group are written. The disable group,
    which the pull resistor sets, is left out, and its row stands on the pending list with its measured error."""
    block = cell_block(corner)
    assert 'three_state : "TE_B";' in block
    groups = re.findall(r'related_pin : "(\w+)";\s+timing_sense : (\w+);\s+timing_type : (\w+);', block)
    declared = {(pin, arc) for pin, arc, where, _ in logic.load_cells()[CELL].left_out if where == corner}
    wanted = [("A", "positive_unate", "combinational")] + [("TE_B", "negative_unate", "three_state_enable")] * (
        ("TE_B", "three_state_enable") not in declared)
    assert sorted(groups) == wanted
    for pin, arc in declared:
        assert pending.listed(f"brief:arc:{CELL}/{pin}/{arc}/{corner}")
    z = block[block.index("pin (Z)"):]
    assert re.search(r"capacitance : \d", z.split("timing ()")[0])
    assert pending.listed(f"brief:arc:{CELL}/TE_B/three_state_disable/{corner}")
    assert drivers.Driver(BUILD / "drivers" / corner / f"{CELL}.toml").left_out[("TE_B", "three_state_disable")]


def test_the_enable_rise_table_is_the_run_that_drives_one(kit, runner):
    """At ff_m40, the enable group's cell_rise holds the A = 1 run (Z from Z to 1): one table point against a fresh run
    of that arc, and not of the A = 0 one, which a swapped writer would give (0.1 %)."""
    corner = kitmod.corner("ff_m40")
    cell = ebufn(kit)
    result = outputs.load(BUILD / "results", "ff_m40", cell)
    (group,) = [group for group in result.groups if group.timing_type == "three_state_enable"]
    slew_at, load_at = 3, 6
    arcs = {arc.out_edge: arc for arc in cell.three_state_arcs() if arc.kind == "three_state_enable"}
    rise, fall = runner.run([characterise.three_state_job(kit, corner, cell, arcs[edge], result.slews[slew_at],
                                                          (result.loads[load_at],)) for edge in ("rise", "fall")])
    fresh = {edge: measure.cross_delay(found["points"][0]["tin"], found["points"][0]["t50"])
             for edge, found in (("rise", rise), ("fall", fall))}
    assert abs(fresh["rise"] - fresh["fall"]) > 0.05 * fresh["rise"]
    for edge in ("rise", "fall"):
        assert group.delay[edge][slew_at, load_at] == pytest.approx(fresh[edge], rel=1e-3, abs=0)


def test_the_driver_file_says_the_three_state_arcs_have_no_model():
    driver = drivers.Driver(BUILD / "drivers" / "tt_27" / f"{CELL}.toml")
    assert {(pin, sense) for pin, sense, *_ in driver.arcs} == {("A", "positive_unate")}
    assert "no driver model" in (BUILD / "drivers" / "tt_27" / f"{CELL}.toml").read_text().split("three_state_arcs = ")[1]


def test_a_stored_three_state_result_reads_back_and_a_garbled_one_fails(kit, tmp_path):
    cell = ebufn(kit)
    result = outputs.load(BUILD / "results", "ff_m40", cell)
    kinds = sorted(group.timing_type for group in result.groups)
    assert kinds == ["combinational", "three_state_enable"]
    shutil.copytree(BUILD / "results" / "ff_m40", tmp_path / "ff_m40")
    path = tmp_path / "ff_m40" / f"{CELL}.json"
    data = json.loads(path.read_text())
    for group in data["groups"]:
        if group["timing_type"] == "three_state_enable":
            group["sense"] = "positive_unate"
    path.write_text(json.dumps(data))
    with pytest.raises(outputs.OutputError, match="three_state_enable is not an arc of the cell"):
        outputs.load(tmp_path, "ff_m40", cell)


# OPENSTA'S LOAD ON A THREE-STATE OUTPUT

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss brief:miss:ebufn_z_pin_in_its_load: OpenSTA adds Z's own capacitance to its load")
def test_opensta_times_a_to_z_at_the_load_on_the_net(tmp_path):
    """ebufn_2 A rising to Z at tt_27, 96.6 ps, with 1 fF on Z: OpenSTA's delay against the table at 1 fF, the deck's
    load outside the cell (5 %). OpenSTA counts Z's own capacitance in the load, as the kit's own Liberty expects, while
    signoff's arcs check takes the table's load as the load outside the cell, as the decks do."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    (tmp_path / "t.v").write_text(f"module t (a, z);\n  input a;\n  output z;\n  {CELL} u (.A(a), .TE_B(1'b0), .Z(z));\nendmodule\n")
    (tmp_path / "t.tcl").write_text(
        f"read_liberty {BUILD / 'lib' / 'cerise_tt_27.lib'}\nread_verilog t.v\nlink_design -no_black_boxes t\n"
        f"set_input_transition {characterise.REFERENCE_SLEW * 1e9:.6g} a\nset_load 0.001 z\n"
        "set_cmd_units -time ps -digits 6\n"
        "report_checks -unconstrained -rise_from a -fields {capacitance} -digits 6\n")
    done = tools.run(["sta", "-no_init", "-no_splash", "-exit", "t.tcl"], cwd=tmp_path)
    match = re.search(r"^\s+\d+\.\d+\s+(\d+\.\d+)\s+\d+\.\d+\s+\^\s+u/Z", done.stdout, re.M)
    assert done.returncode == 0 and match, done.stdout + done.stderr
    result = outputs.load(BUILD / "results", "tt_27", ebufn(kitmod.kit()))
    (group,) = [group for group in result.groups if group.timing_type == "combinational"]
    table = group.delay["rise"][list(result.slews).index(characterise.REFERENCE_SLEW), 0]
    assert result.loads[0] == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert float(match[1]) * PS == pytest.approx(table, rel=0.05, abs=0)
