from pathlib import Path

import numpy as np
import pytest

from cerise import cases, characterise, drivers, kit as kitmod, logic, reduce
from cerise.units import FF, PS

ROOT = Path(__file__).resolve().parent.parent
CELLS = logic.load_cells(ports=kitmod.netlist_ports(kitmod.kit().cell_spice))

# A table whose four corners all differ, and whose rows and columns bend: slews x loads, s.
SLEWS = [20e-12, 100e-12, 400e-12]
LOADS = [1e-15, 5e-15, 20e-15, 60e-15]
DELAY = np.array([[30.0, 41.0, 80.0, 190.0], [45.0, 57.0, 99.0, 211.0], [90.0, 104.0, 151.0, 268.0]]) * PS
TRANSITION = np.array([[12.0, 25.0, 70.0, 200.0], [20.0, 31.0, 76.0, 207.0], [55.0, 64.0, 101.0, 229.0]]) * PS
TIMING = {"slews": [5e-12, 20e-12, 400e-12], "rise": [2.0e-15, 2.5e-15, 3.1e-15], "fall": [1.8e-15, 2.2e-15, 3.6e-15]}


def bilinear(slews, loads, table, slew, load):
    """The interpolation written out: linear in load at the two slews around slew, then linear in slew."""
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    low = table[i][j] + v * (table[i][j + 1] - table[i][j])
    high = table[i + 1][j] + v * (table[i + 1][j + 1] - table[i + 1][j])
    return low + u * (high - low)


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    cell = CELLS["sg13g2_nand2b_2"]
    folder = tmp_path_factory.mktemp("drivers")
    rows = [(slew, *drivers.fit(LOADS, DELAY[index])) for index, slew in enumerate(SLEWS)]
    fits = [drivers.ArcFit("B", "negative_unate", "", "rise", rows, tuple(LOADS), DELAY, TRANSITION),
            drivers.ArcFit("B", "negative_unate", "", "fall", rows, tuple(LOADS), 1.5 * DELAY, 1.5 * TRANSITION)]
    caps = {pin: {"capacitance": 3e-15, "rise_capacitance": 3.1e-15, "fall_capacitance": 2.9e-15} for pin in cell.pins}
    text = drivers.file_text(cell, kitmod.corner("tt_27"), caps, fits, SLEWS, 100e-12, "a test",
                             timing={pin: TIMING for pin in cell.pins})
    path = folder / "sg13g2_nand2b_2.toml"
    path.write_text(text)
    return drivers.Driver(path)


# SEGMENTS

def test_segments_are_exact_at_the_table_loads():
    starts, slopes = drivers.segments(LOADS, DELAY[1])
    for j in range(len(LOADS) - 1):
        assert starts[j] + slopes[j] * LOADS[j] == pytest.approx(DELAY[1][j], rel=1e-12, abs=0)
        assert starts[j] + slopes[j] * LOADS[j + 1] == pytest.approx(DELAY[1][j + 1], rel=1e-12, abs=0)


def test_segments_refuse_loads_that_do_not_rise():
    with pytest.raises(drivers.FitError):
        drivers.segments([1e-15, 1e-15, 2e-15], [1e-11, 2e-11, 3e-11])
    with pytest.raises(drivers.FitError):
        drivers.segments([1e-15, 2e-15], [1e-11, float("nan")])


# INTERPOLATION

@pytest.mark.parametrize("slew, load", [(60e-12, 3e-15), (60e-12, 40e-15), (300e-12, 40e-15), (300e-12, 9e-15)])
def test_delay_and_transition_off_the_grid_in_both_axes(driver, slew, load):
    """Off the grid in slew and load, in the last interval of each (400 ps, 60 fF) and inside."""
    delay, resistance = driver.delay("B", "negative_unate", "rise", slew, load)
    assert delay == pytest.approx(bilinear(SLEWS, LOADS, DELAY, slew, load), rel=1e-6, abs=0)
    assert driver.transition("B", "negative_unate", "rise", slew, load) == pytest.approx(
        bilinear(SLEWS, LOADS, TRANSITION, slew, load), rel=1e-6, abs=0)
    # The local resistance is the slope of the segment, linear in slew.
    step = 1e-18
    slope = (bilinear(SLEWS, LOADS, DELAY, slew, load + step) - bilinear(SLEWS, LOADS, DELAY, slew, load)) / step
    assert resistance == pytest.approx(slope, rel=1e-5, abs=0)


def test_delay_takes_the_edge_asked(driver):
    rise, _ = driver.delay("B", "negative_unate", "rise", 60e-12, 9e-15)
    fall, _ = driver.delay("B", "negative_unate", "fall", 60e-12, 9e-15)
    assert fall == pytest.approx(1.5 * rise, rel=1e-6, abs=0)


@pytest.mark.parametrize("slew, load", [(10e-12, 5e-15), (500e-12, 5e-15), (60e-12, 0.5e-15), (60e-12, 70e-15)])
def test_delay_outside_the_table_is_an_error(driver, slew, load):
    with pytest.raises(drivers.FitError):
        driver.delay("B", "negative_unate", "rise", slew, load)
    with pytest.raises(drivers.FitError):
        driver.transition("B", "negative_unate", "rise", slew, load)


def test_an_arc_that_the_file_lacks_is_an_error(driver):
    with pytest.raises(drivers.FitError):
        driver.delay("B", "negative_unate", "rise", 60e-12, 5e-15, when="A_N")
    with pytest.raises(drivers.FitError):
        driver.model("A_N", "negative_unate", "rise")


@pytest.mark.parametrize("slew", [10e-12, 250e-12])
def test_timing_cap_off_the_grid_and_in_the_last_interval(driver, slew):
    for edge in ("rise", "fall"):
        expected = float(np.interp(slew, TIMING["slews"], TIMING[edge]))
        assert driver.timing_cap("B", edge, slew) == pytest.approx(expected, rel=1e-6, abs=0)


def test_timing_cap_outside_its_slews_is_an_error(driver):
    with pytest.raises(drivers.FitError):
        driver.timing_cap("B", "rise", 4e-12)
    with pytest.raises(drivers.FitError):
        driver.timing_cap("B", "rise", 401e-12)


def test_full_swing_caps_stand_beside_the_timing_caps(driver):
    assert driver.cap("B", "rise") == pytest.approx(3.1e-15, rel=1e-6, abs=0)
    assert driver.timing_cap("B", "rise", 20e-12) == pytest.approx(2.5e-15, rel=1e-6, abs=0)


def test_a_garbled_timing_table_fails_to_read(tmp_path, driver):
    text = driver.path.read_text().replace("timing_fall_capacitance = [0.0018, 0.0022, 0.0036]",
                                           "timing_fall_capacitance = [0.0018, 0.0022]", 1)
    assert text != driver.path.read_text()
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(drivers.FitError):
        drivers.Driver(path)


# TIED STATES

def test_the_cases_tie_each_driver_in_one_state():
    tied = cases.tied_states(ROOT / "tests" / "cases" / "recipes.toml", ROOT / "tests" / "cases", CELLS)
    assert ("C1", (("A1", 0), ("A2", 0), ("B1", 0), ("B2", 0))) in tied["sg13g2_a221oi_1"]
    assert ("A", (("TE_B", 0),)) in tied["sg13g2_ebufn_2"]
    assert ("A1", (("A0", 0), ("S", 1))) in tied["sg13g2_mux2_2"]


def test_a_tie_that_stops_the_output_following_is_an_error():
    with pytest.raises(logic.FunctionError):
        characterise.tied_arcs(CELLS["sg13g2_a221oi_1"], [("C1", (("A1", 1), ("A2", 1), ("B1", 0), ("B2", 0)))])


def test_driver_arc_takes_the_when_arc_of_a_state_with_others_beside_it():
    cell = CELLS["sg13g2_a221oi_1"]
    assert reduce.driver_arc(cell, "C1", {"A1": 0, "A2": 0, "B1": 0, "B2": 0}) == ("C1", "negative_unate",
                                                                                   "!A1&!A2&!B1&!B2")
    assert reduce.driver_arc(CELLS["sg13g2_buf_8"], "A", {}) == ("A", "positive_unate", "")
    with pytest.raises(cases.CaseError):
        reduce.driver_arc(cell, "C1", {"A1": 1, "A2": 1, "B1": 0, "B2": 0})


@pytest.mark.parametrize("corner", list(kitmod.corners()))
def test_each_tied_state_has_its_fits_in_the_built_driver_files(corner):
    files = reduce.driver_files(ROOT / "build" / "drivers", corner, CELLS)
    tied = cases.tied_states(ROOT / "tests" / "cases" / "recipes.toml", ROOT / "tests" / "cases", CELLS)
    for name, states in tied.items():
        for pin, levels in states:
            _, sense, when = reduce.driver_arc(CELLS[name], pin, dict(levels))
            for edge in ("rise", "fall"):
                table = files[name].table(pin, sense, edge, when)
                assert files[name].model(pin, sense, edge, when=when)
                assert table.starts.shape == (len(table.slews), len(table.loads) - 1)


def test_input_timing_caps_lie_near_the_full_swing_charge():
    """Charge to 50 % over vdd / 2 against charge over the swing, at the reference slew, of every input: 0.6 to
    1.1 of it (the plan's study saw 0.68 to 1.02). ebufn_2's Z, a junction, draws 1.16 of it rising at tt_27."""
    files = reduce.driver_files(ROOT / "build" / "drivers", "tt_27", CELLS)
    for name, file in files.items():
        for pin in CELLS[name].inputs:
            for edge in ("rise", "fall"):
                share = file.timing_cap(pin, edge, characterise.REFERENCE_SLEW) / file.cap(pin, edge)
                assert 0.6 < share < 1.1, (name, pin, edge, share)


@pytest.mark.parametrize("corner", list(kitmod.corners()))
def test_liberty_capacitances_are_the_driver_files(corner):
    """Each built cell's pins in the written Liberty: capacitance is the full-swing charge of the driver file,
    rise_ and fall_capacitance its timing capacitance at the reference slew (6 digits, as written)."""
    import re
    text = (ROOT / "build" / "lib" / f"cerise_{corner}.lib").read_text()
    files = reduce.driver_files(ROOT / "build" / "drivers", corner, CELLS)
    seen = 0
    for name in logic.built_cells():
        body = text[text.index(f"cell ({name})"):]
        body = body[:body.index("\n  cell (") if "\n  cell (" in body else len(body)]
        for pin, block in re.findall(r"pin \((\w+)\) \{(.*?)\n    \}", body, re.S):
            found = dict(re.findall(r"\b(capacitance|rise_capacitance|fall_capacitance) : ([\d.e+-]+);", block))
            if not found:
                continue
            seen += 1
            assert float(found["capacitance"]) * 1e-12 == pytest.approx(files[name].cap(pin), rel=1e-5, abs=0)
            for edge in ("rise", "fall"):
                assert float(found[f"{edge}_capacitance"]) * 1e-12 == pytest.approx(
                    files[name].timing_cap(pin, edge, characterise.REFERENCE_SLEW), rel=1e-5, abs=0), (name, pin, edge)
    assert seen == sum(len(CELLS[name].inputs) + bool(CELLS[name].three_state) for name in logic.built_cells())


def test_transition_slope_is_the_segments_in_both_orders_of_the_axes(driver):
    """The slope of the transition table between the loads around the load, linear in slew: off the grid."""
    slew, load = 300e-12, 40e-15
    step = 1e-18
    expected = (bilinear(SLEWS, LOADS, TRANSITION, slew, load + step) - bilinear(SLEWS, LOADS, TRANSITION, slew, load)) / step
    assert driver.transition_slope("B", "negative_unate", "rise", slew, load) == pytest.approx(expected, rel=1e-5, abs=0)
