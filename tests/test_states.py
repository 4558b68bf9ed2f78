import numpy as np
import pytest

from cerise import characterise, logic


def test_slowest_state_either_order():
    fast, slow = [10.0, 20.0, 30.0, 40.0, 25.0], [12.0, 24.0, 36.0, 48.0, 30.0]
    for samples in ({"a": fast, "b": slow}, {"b": slow, "a": fast}):
        slowest, tabled = characterise.select_states(samples)
        assert slowest == "b"
        assert tabled == [key for key in samples if key == "b"]


def test_band_edge_just_inside_and_just_past():
    top = [100.0, 200.0, 300.0, 400.0, 250.0]
    inside = [x * 0.951 if i == 2 else x * 0.5 for i, x in enumerate(top)]
    past = [x * 0.949 if i == 2 else x * 0.5 for i, x in enumerate(top)]
    assert characterise.select_states({"top": top, "near": inside})[1] == ["top", "near"]
    assert characterise.select_states({"top": top, "near": past})[1] == ["top"]
    assert characterise.select_states({"near": past, "top": top})[1] == ["top"]


def test_slower_at_one_point_only_is_tabled():
    a, b = [10.0, 10.0, 10.0, 10.0, 10.0], [5.0, 5.0, 5.0, 5.0, 11.0]
    slowest, tabled = characterise.select_states({"a": a, "b": b})
    assert slowest == "a" and tabled == ["a", "b"]


def test_selection_refuses_bad_samples():
    with pytest.raises(ValueError):
        characterise.select_states({})
    with pytest.raises(ValueError):
        characterise.select_states({"a": [1.0, 2.0], "b": [1.0]})
    with pytest.raises(ValueError):
        characterise.select_states({"a": [1.0, float("nan")]})


def test_default_arc_takes_the_slowest_at_every_point():
    """Largest delay and largest transition at each point, each on its own, in either order."""
    one = (np.array([[1.0, 5.0], [3.0, 2.0]]), np.array([[10.0, 50.0], [30.0, 70.0]]))
    two = (np.array([[2.0, 4.0], [1.0, 6.0]]), np.array([[20.0, 40.0], [40.0, 60.0]]))
    for pair in ((one, two), (two, one)):
        delay, transition = characterise.slowest_of(list(pair))
        assert delay.tolist() == [[2.0, 5.0], [3.0, 6.0]]
        assert transition.tolist() == [[20.0, 50.0], [40.0, 70.0]]


def test_functions_and_senses():
    tree, names = logic.parse("!((A1*A2)+(B1*B2)+C1)")
    assert names == ["A1", "A2", "B1", "B2", "C1"]
    assert tree(dict(A1=1, A2=1, B1=0, B2=0, C1=0)) == 0
    assert logic.parse("A' B + !C ^ D")[0](dict(A=0, B=1, C=1, D=1)) == 1
    cells = logic.load_cells()
    assert len(cells["sg13g2_a221oi_1"].arcs()) == 21
    senses = {(arc.pin, arc.sense) for arc in cells["sg13g2_mux2_2"].arcs()}
    assert ("S", "positive_unate") in senses and ("S", "negative_unate") in senses
    nand = {arc.pin: arc for arc in cells["sg13g2_nand2b_2"].arcs()}
    assert nand["B"].levels == {"A_N": 0} and nand["B"].out_edge("rise") == "fall"
    assert nand["A_N"].levels == {"B": 1} and nand["A_N"].out_edge("rise") == "rise"
    assert [arc.pin for arc in cells["sg13g2_ebufn_2"].arcs()] == ["A"]


@pytest.mark.parametrize("text", ["", "A +", "(A*B", "A $ B", "A B)"])
def test_garbled_functions_fail(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


GOOD_CELL = '[x]\noutput = "Y"\nfunction = "A"\nmax_capacitance = 0.3\nbuilt = true\n[x.pins.A]\nclass = "data"\n'


def test_garbled_cells_file_fails(tmp_path):
    bad = tmp_path / "cells.toml"
    bad.write_text(GOOD_CELL.replace('"A"', '"A*Q"'))
    with pytest.raises(logic.FunctionError, match="Q"):
        logic.load_cells(bad)
    bad.write_text(GOOD_CELL.replace('"data"', '"clock"'))
    with pytest.raises(logic.FunctionError, match="clock"):
        logic.load_cells(bad)
    with pytest.raises(logic.FunctionError):
        logic.load_cells(tmp_path / "none.toml")


@pytest.mark.parametrize("change, said", [
    (("max_capacitance = 0.3", 'max_capacitance = "0.3pF"'), "max_capacitance '0.3pF'"),
    (("max_capacitance = 0.3", "max_capacitance = 0"), "max_capacitance 0"),
    (("max_capacitance = 0.3", "max_capacitance = -1e-06"), "max_capacitance -1e-06"),
    (("max_capacitance = 0.3", "max_capacitance = nan"), "max_capacitance nan"),
    (("max_capacitance = 0.3", "max_capacitance = true"), "max_capacitance True"),
    (("built = true\n", ""), "x has no built"),
    (("built = true", 'built = "yes"'), "built 'yes'"),
    (("built = true", "biult = true"), "x has no built"),
    (("built = true", "built = true\nbulit = false"), "unknown keys \\['bulit'\\]"),
    (('class = "data"', 'class = "data"\nsnik = {}'), "pin A has unknown keys"),
])
def test_garbled_cell_entry_fails(tmp_path, change, said):
    path = tmp_path / "cells.toml"
    path.write_text(GOOD_CELL)
    assert logic.load_cells(path)["x"].built is True
    assert logic.built_cells(path) == ("x",)
    path.write_text(GOOD_CELL.replace(*change))
    with pytest.raises(logic.FunctionError, match=said):
        logic.load_cells(path)


def test_max_capacitance_just_above_zero_is_read(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(GOOD_CELL.replace("max_capacitance = 0.3", "max_capacitance = 1e-06").replace("true", "false"))
    assert logic.load_cells(path)["x"].max_capacitance == 1e-06
    assert logic.built_cells(path) == ()


def test_sink_states_make_the_output_follow():
    """Every input but ebufn_2's (measured with the driver off) is tied so that the output follows it.

    A pin's capacitance depends on the side state, so each is measured in this one.
    """
    for cell in logic.load_cells().values():
        for pin, entry in cell.pins.items():
            if entry["class"] == "three_state_output" or cell.three_state:
                continue
            side = dict(entry["sink"])
            assert set(side) == set(cell.inputs) - {pin}, (cell.name, pin)
            assert cell.evaluate(side | {pin: 0}) != cell.evaluate(side | {pin: 1}), (cell.name, pin)


def test_select_pin_gets_an_arc_for_each_sense(kit, runner):
    """Second review, case 1: mux2_2 S to X rising is one arc for each input edge, each with its own table.

    S rising (A0=0, A1=1) and S falling (A0=1, A1=0) both make X rise; they are not one arc.
    At 18.6 ps and 1 fF the falling S is measured well over 20 % slower (tt_27).
    """
    from cerise import kit as kitmod
    cell = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))["sg13g2_mux2_2"]
    corner = kitmod.corners()["tt_27"]
    result = characterise.characterise_cell(runner.run, kit, corner, cell, slews=(18.6e-12, 96.6e-12), loads=(1e-15, 10e-15))
    defaults = {group.sense: group for group in result.groups if group.related == "S" and not group.when}
    assert set(defaults) == {"positive_unate", "negative_unate"}
    rising_with_s, rising_against_s = defaults["positive_unate"].delay["rise"], defaults["negative_unate"].delay["rise"]
    assert rising_against_s[0, 0] > 1.2 * rising_with_s[0, 0]


@pytest.mark.parametrize("slews, reference", [
    ((18.6e-12, 96.6e-12, 500e-12), 1),
    ((20e-12, 60e-12, 300e-12), 1),
    ((10e-12, 30e-12, 100e-12), 2),
    ((90e-12, 400e-12, 900e-12), 0),
])
def test_sample_points_are_the_corners_and_the_reference(slews, reference):
    """3 slews x 4 loads: the four corners and (slew nearest 96.6 ps, load 4 // 2), the reference slew on or off the grid."""
    loads = (1e-15, 5e-15, 20e-15, 80e-15)
    assert characterise.sample_points(slews, loads) == [(0, 0), (0, 3), (2, 0), (2, 3), (reference, 2)]
