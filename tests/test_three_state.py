import dataclasses
import json
import re
import shutil
from pathlib import Path

import pytest

from cerise import characterise, drivers, kit as kitmod, logic, outputs, pending, tools
from cerise.spice import measure, pool
from cerise.units import FF, PS
from conftest import without_group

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


# START AND HOLDS

def runs_at(level):
    return [{"points": [{"vstart": level}]}]


@pytest.mark.parametrize("edge, level, ok", [("rise", 0.0599, True), ("rise", 0.0601, False),
                                             ("fall", 1.1401, True), ("fall", 1.1399, False)])
def test_the_start_check_just_inside_and_past_its_limit(edge, level, ok):
    """At 1.2 V: an enable starts within 5 % of vdd (0.06 V) of the rail opposite its driven level."""
    arc = next(arc for arc in logic.load_cells()[CELL].three_state_arcs()
               if (arc.kind, arc.out_edge) == ("three_state_enable", edge))
    if ok:
        characterise.check_start(runs_at(level), arc, 1.2)
    else:
        with pytest.raises(characterise.InputError, match="the output starts at"):
            characterise.check_start(runs_at(level), arc, 1.2)


def disable_arc(edge):
    return next(arc for arc in logic.load_cells()[CELL].three_state_arcs()
                if (arc.kind, arc.out_edge) == ("three_state_disable", edge))


@pytest.mark.parametrize("low, high, missed", [
    ((-4.9e-12, 0.0), (4.9e-12, 0.0), False), ((0.0, 0.0), (5.1e-12, 0.0), True), ((-5.1e-12, 0.0), (0.0, 0.0), True),
    ((0.0, 1.9e-12), (0.0, -1.9e-12), False), ((0.0, 2.1e-12), (0.0, 0.0), True), ((0.0, 0.0), (0.0, -2.1e-12), True)])
def test_the_hold_sway_just_inside_and_past_the_table_bound(low, high, missed):
    """Releases of 100 ps and -20 ps at two slews: the 0.4 and 0.6 holds may move each by 5 % (5 ps) or 2 ps, whichever
    is more, in either direction; the miss names the hold, the slew and both figures."""
    import numpy as np
    slews = (96.6e-12, 2000e-12)
    base = np.array([100e-12, -20e-12])
    held = {0.5: base, 0.4: base + np.array(low), 0.6: base + np.array(high)}
    found = characterise.hold_sway(disable_arc("fall"), slews, held)
    assert bool(found) == missed
    if missed:
        assert re.match(r"fall: holding the output at 0\.[46] of vdd in place of 0\.5 moves the release by [-+]\d+\.\d\d ps "
                        r"\((100\.00|-20\.00) ps against .* ps at (96\.6|2000) ps\)", found[0])


def test_the_hold_sway_names_the_worst_slew_in_either_order():
    """Two slews past the bound, the larger move first or last: the miss names the larger."""
    import numpy as np
    slews = (96.6e-12, 2000e-12)
    base = np.array([100e-12, 100e-12])
    for moves in ((8e-12, 6e-12), (6e-12, 8e-12)):
        held = {0.5: base, 0.4: base, 0.6: base + np.array(moves)}
        (found,) = characterise.hold_sway(disable_arc("rise"), slews, held)
        assert "+8.00 ps" in found and f"at {slews[moves.index(8e-12)] * 1e12:.4g} ps" in found


@pytest.mark.parametrize("edge, current, ok", [("fall", 1.01e-6, True), ("fall", 0.99e-6, False), ("fall", -2e-4, False),
                                               ("rise", -1.01e-6, True), ("rise", -0.99e-6, False), ("rise", 2e-4, False)])
def test_release_delays_check_the_input_and_the_drivers_current(edge, current, ok):
    """trel less tin, where the input's slew is the table's and the driver puts 1 uA or more into the hold in the
    sense of its driven level: a driven 1 (1 to Z, fall) sources it, a driven 0 (0 to Z, rise) sinks it."""
    points = [{"tin": 90.5e-12, "tin20": 42.2e-12, "tin80": 138.8e-12, "i0": current, "trel": 72.0e-12}]
    arc = disable_arc(edge)
    if ok:
        assert characterise.release_delays({"points": points}, (96.6e-12,), arc)[0] == pytest.approx(-18.5e-12, abs=1e-18)
        with pytest.raises(characterise.InputError, match="20-80 % time"):
            characterise.release_delays({"points": points}, (120e-12,), arc)
    else:
        with pytest.raises(characterise.InputError, match="before the edge the driver puts"):
            characterise.release_delays({"points": points}, (96.6e-12,), arc)


def test_released_transitions_are_the_least_of_the_driven_groups():
    """Two driven groups of 2 slews x 3 loads whose entries all differ, the least at each load in either group and
    at either slew: each row of the result is that least, by edge."""
    import numpy as np
    first = np.array([[10.0, 20.0, 35.0], [12.0, 19.0, 40.0]]) * 1e-12
    second = np.array([[11.0, 21.0, 30.0], [9.0, 22.0, 33.0]]) * 1e-12
    groups = [characterise.TimingGroup("A", "positive_unate", "", {}, {"rise": first, "fall": 2 * second}),
              characterise.TimingGroup("TE_B", "negative_unate", "", {}, {"rise": second, "fall": 2 * first})]
    found = characterise.released_transitions(groups, 4)
    assert found["rise"].shape == (4, 3)
    assert (found["rise"] == np.array([9.0, 19.0, 30.0]) * 1e-12).all()
    assert (found["fall"] == np.array([18.0, 38.0, 60.0]) * 1e-12).all()
    with pytest.raises(ValueError, match="no driven group"):
        characterise.released_transitions([], 4)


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


def test_the_enable_run_of_signoff_starts_the_inner_node_charged(kit, runner):
    """tt_27, TE_B falling to Z rising (A = 1) at 290 ps and 3.396 fF: the table's run from rest, where the inner node
    net2 between TE_B's p-device and Z's sits at 0.189 V, gives 86.19 ps; the same deck with that node set to 0.389 V,
    as signoff's arcs check starts it, gives signoff's 81.82 ps (0.2 ps); the transitions likewise (59.49 ps, and
    signoff's 62.88 ps). The run with the node set is ours; signoff's figures are those its arcs check printed."""
    corner = kitmod.corner("tt_27")
    cell = ebufn(kit)
    arc = next(arc for arc in cell.three_state_arcs() if (arc.kind, arc.out_edge) == ("three_state_enable", "rise"))
    job = characterise.three_state_job(kit, corner, cell, arc, 290e-12, (3.396e-15,))
    probe = ".meas tran net2 find v(xdut.net2) at=1e-11\n"
    rest = pool.Job(job.deck.replace(".meas tran tin when", probe + ".meas tran tin when", 1), needs=job.needs + ("net2",),
                    points=job.points)
    charged = pool.Job(rest.deck.replace(probe, ".ic v(xdut.net2)=0.389\n" + probe, 1), needs=rest.needs, points=job.points)
    found = {}
    for name, result in zip(("rest", "charged"), runner.run([rest, charged])):
        (point,) = result["points"]
        found[name] = (measure.cross_delay(point["tin"], point["t50"]), measure.slew(point["t20"], point["t80"]),
                       point["net2"])
    assert found["rest"][2] == pytest.approx(0.189, abs=0.005) and found["charged"][2] == pytest.approx(0.389, abs=0.005)
    assert found["rest"][:2] == pytest.approx((86.19e-12, 59.49e-12), abs=0.05e-12)
    assert found["charged"][:2] == pytest.approx((81.82e-12, 62.88e-12), abs=0.2e-12)


def test_the_enable_row_at_tt_27_carries_the_miss_and_its_cause():
    """The enable group's row at tt_27, which the last run wrote from cells.toml, carries signoff's and the table's
    figures, and the inner node's start that explains them."""
    reason = dict(pending.rows((ROOT / "signoff" / "pending").read_text()))[
        f"brief:arc:{CELL}/TE_B/three_state_enable/tt_27"]
    assert reason.startswith("left out by the last run: signoff's arcs check at tt_27")
    assert all(figure in reason for figure in ("81.82 ps", "86.19 ps", "+5.3 %", "net2 at 0.389 V"))


def capacitor_deck(kit, corner, cell, arc):
    """The second simulation of a release, written here: Z held by a 10 pF capacitor charged to vdd / 2 (an initial
    condition) in place of the ideal source, its current read through a 0 V source."""
    ports = " ".join(port.lower() for port in cell.ports)
    ramp = measure.ramp_time(SLEW)
    return "\n".join([
        f"* test deck: {CELL} release into 10 pF", kit.model_lines(corner), f".include {kit.cell_spice}",
        f".temp {corner.temp:g}", ".option method=gear reltol=1e-6", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0",
        f"vside_a a 0 {corner.vdd * arc.driven:g}", f"vin te_b 0 pwl(0 0 10p 0 {10e-12 + ramp!r} {corner.vdd:g})",
        f"xdut {ports} {CELL}", "vsense z zc 0", "chold zc 0 10p", f".ic v(zc)={corner.vdd / 2:g}",
        f".meas tran tin when v(te_b)={corner.vdd / 2:g} rise=1", ".control", "set num_threads=1",
        f"tran 1e-12 {10e-12 + ramp + 1e-9:g} 0 1e-12", "meas tran i0 find i(vsense) at=5e-12", "let half = i0 / 2",
        "meas tran trel when i(vsense)=$&half cross=1", "quit", ".endc", ".end", ""])


def test_release_against_a_capacitor_hold_written_here(kit, runner):
    """tt_27, 96.6 ps: each edge's release with Z held by the ideal source equals the release into a 10 pF capacitor
    at vdd / 2 within 1 ps; the two edges lie 63.5 ps apart (45.0 and -18.5 ps), so a swapped edge shows."""
    corner = kitmod.corner("tt_27")
    cell = ebufn(kit)
    found = {}
    for edge in ("rise", "fall"):
        arc = disable_arc(edge)
        product, plain = runner.run([characterise.release_job(kit, corner, cell, arc, (SLEW,)),
                                     pool.Job(capacitor_deck(kit, corner, cell, arc), needs=("tin", "i0", "trel"))])
        found[edge] = characterise.release_delays(product, (SLEW,), arc)[0]
        assert found[edge] == pytest.approx(plain["head"]["trel"] - plain["head"]["tin"], abs=1e-12)
    assert found["rise"] == pytest.approx(45.0e-12, abs=0.5e-12) and found["fall"] == pytest.approx(-18.5e-12, abs=0.5e-12)
    assert found["rise"] - found["fall"] > 60e-12


# WRITTEN VIEWS

def cell_block(corner):
    text = (BUILD / "lib" / f"cerise_{corner}.lib").read_text()
    start = text.index(f"cell ({CELL})")
    return text[start:text.index("\n  cell (", start) if "\n  cell (" in text[start:] else len(text)]


GROUPS = {"three_state_enable": "negative_unate", "three_state_disable": "positive_unate"}


@pytest.mark.parametrize("corner", ["ff_m40", "tt_27", "ss_125"])
def test_the_library_holds_the_three_state_groups(corner):
    """Z is three-state on TE_B with its off capacitance; A to Z is written; each TE_B group is written, or is left
    out and stands on the pending list and in the driver file with its measured error."""
    block = cell_block(corner)
    assert 'three_state : "TE_B";' in block
    groups = re.findall(r'related_pin : "(\w+)";\s+timing_sense : (\w+);\s+timing_type : (\w+);', block)
    assert ("A", "positive_unate", "combinational") in groups
    assert set(groups) <= {("A", "positive_unate", "combinational")} | {("TE_B", sense, kind) for kind, sense in GROUPS.items()}
    for kind, sense in GROUPS.items():
        if ("TE_B", sense, kind) not in groups:
            assert pending.listed(f"brief:arc:{CELL}/TE_B/{kind}/{corner}")
            assert drivers.Driver(BUILD / "drivers" / corner / f"{CELL}.toml").left_out[("TE_B", kind)]
    z = block[block.index("pin (Z)"):]
    assert re.search(r"capacitance : \d", z.split("timing ()")[0])


def written_disable():
    """(corner, stored result) of the first corner whose library holds the disable group."""
    cell = ebufn(kitmod.kit())
    for corner in kitmod.corners():
        result = outputs.load(BUILD / "results", corner, cell)
        if any(group.timing_type == "three_state_disable" for group in result.groups):
            return corner, result
    pytest.fail("no corner's library holds the disable group; its rows stand on the pending list")


def test_a_written_disable_group_repeats_its_release_and_bounds_its_transitions():
    """Each row of a disable table is one release, the same at every load; its transitions are, at each load, no
    larger than any driven group's at any slew, and equal to the least (Method, Three-state arcs)."""
    corner, result = written_disable()
    disable = next(group for group in result.groups if group.timing_type == "three_state_disable")
    driven = [group for group in result.groups if group.timing_type != "three_state_disable"]
    for edge in ("rise", "fall"):
        rows = disable.delay[edge]
        assert (rows == rows[:, :1]).all()
        for group in driven:
            assert (disable.transition[edge] <= group.transition[edge].min(axis=0)).all()
        assert (disable.transition[edge][0] == [min(group.transition[edge][:, load].min() for group in driven)
                                                for load in range(len(result.loads))]).all()
    assert (disable.delay["fall"][-1] < 0).all() and (disable.delay["rise"] > 0).all()


def test_the_disable_group_does_not_raise_zs_slew_on_a_data_path(tmp_path):
    """A to Z with TE_B a live input, its rising slew 2.5 ns and its falling one 18.6 ps, in OpenSTA on a corner's
    library that holds the disable group and on the same library without it: Z's slew on the path from A is the
    same on both edges (OpenSTA keeps the largest slew of all arcs at a pin, design review R32). With TE_B tied
    off no TE_B arc is used, so the input is live."""
    corner, _ = written_disable()
    text = (BUILD / "lib" / f"cerise_{corner}.lib").read_text()
    opened = text.rindex("timing ()", 0, text.index("timing_type : three_state_disable;"))
    (tmp_path / "without.lib").write_text(without_group(text, opened))
    (tmp_path / "with.lib").write_text(text)
    (tmp_path / "t.v").write_text(f"module t (a, e, z);\n  input a, e;\n  output z;\n  {CELL} u (.A(a), .TE_B(e), .Z(z));\n"
                                  "endmodule\n")
    slews = {}
    for name in ("with", "without"):
        (tmp_path / f"{name}.tcl").write_text(
            f"read_liberty {name}.lib\nread_verilog t.v\nlink_design -no_black_boxes t\n"
            f"set_input_transition {characterise.REFERENCE_SLEW * 1e9:.6g} a\n"
            "set_input_transition -rise 2.5 e\nset_input_transition -fall 0.0186 e\nset_load 0.02 z\n"
            "report_checks -unconstrained -rise_from a -fields {slew} -digits 6\n"
            "report_checks -unconstrained -fall_from a -fields {slew} -digits 6\n")
        done = tools.run(["sta", "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=tmp_path)
        assert done.returncode == 0 and not re.search(r"(?i)\b(warning|error)\b", done.stdout + done.stderr), done.stdout
        slews[name] = re.findall(r"^\s*(\d+\.\d+)\s+\d+\.\d+\s+\d+\.\d+\s+[\^v]\s+u/Z", done.stdout, re.M)
        assert len(slews[name]) == 2, done.stdout
    assert slews["with"] == slews["without"]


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
