import copy
import re
from pathlib import Path

import pytest

from cerise import kit as kitmod, liberty, logic, reduce
from cerise.prove import caps, playback, reference
from cerise.spice import pool

ROOT = Path(__file__).resolve().parent.parent
KIT = kitmod.kit()
CELLS = logic.load_cells(ports=kitmod.netlist_ports(KIT.cell_spice))
CASES = {case.name: case for case in playback.load_cases(ROOT / "tests" / "cases" / "recipes.toml",
                                                          ROOT / "tests" / "cases", CELLS)}
CORNER = kitmod.corner("tt_27")


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    with pool.Pool(KIT, build=tmp_path_factory.mktemp("build"), workers=2) as found:
        yield found


# ONE-POINT CHECK

@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_one_point_plain_capacitor_in_the_reference_deck(runner, in_edge):
    """short_b's sink a221oi_1 swapped for 4 fF: its charge reads 4 fF within 1 % over the swing and to its own
    50 %, and the driver's charge into the net the net's wire capacitance and 4 fF."""
    case = CASES["short_b"]
    job, plan = reference.reference_job(KIT, CORNER, CELLS, case.spef_path, case.verilog_path, in_edge, 355e-12)
    (line,) = [line for line in job.deck.splitlines() if line.startswith("xs0 ")]
    pin = plan.charges["s0:B1"][0][3:]
    deck = job.deck.replace(line, f"cplain p_{pin} 0 4e-15\nrplain out0 0 1k")
    (figures,) = runner.run([pool.Job(deck, needs=plan.figures, name="plain capacitor")])
    found = reference.read_run(plan, figures)
    half, swing = found.charges["s0:B1"]
    assert half / (CORNER.vdd / 2) == pytest.approx(4e-15, rel=0.01, abs=0)
    assert swing / CORNER.vdd == pytest.approx(4e-15, rel=0.01, abs=0)
    wire = sum(case.read.nets["n0"].caps.values())
    assert found.net_charges["n0"] / CORNER.vdd == pytest.approx(wire + 4e-15, rel=0.01, abs=0)


# FIGURES

def row(item, error, kind="data", what="full"):
    return {"case": "tree_b", "corner": "tt_27", "class": kind, "kind": what, "input_edge": "rise",
            "input_slew": 18.6e-12, "item": item, "cell": "sg13g2_xnor2_1", "edge": "fall", "slew": 30e-12,
            "measured": 5e-15, "model": 5e-15 + error, "edge_model": 5e-15 + error / 2, "error": error}


def every_class(error=0.01e-15):
    return [row(f"s{index}:A", error, kind) for index, kind in enumerate(caps.CLASSES)]


@pytest.mark.parametrize("value, printed", [(0.2999e-15, "0.2999"), (0.3001e-15, "0.3001")])
def test_the_gated_figure_just_inside_and_just_past_the_bound(value, printed):
    lines = []
    rows = every_class() + [row("s9:B", -value, "enable", "timing")]
    assert caps.report(rows, "tt_27", lines.append) == pytest.approx(value, rel=1e-12, abs=0)
    assert lines[-1] == f"largest_ff = {printed}"
    assert f"largest_ff_enable_timing = {printed}" in lines
    assert "median_ff_enable_full = 0.0100" in lines


def test_the_largest_is_taken_in_either_order():
    low, high = row("s0:A", 0.1e-15), row("s1:A", -0.2e-15)
    assert caps.largest([low, high]) is high and caps.largest([high, low]) is high
    with pytest.raises(caps.CapsError):
        caps.largest([])


def test_a_class_with_no_figure_fails():
    with pytest.raises(caps.CapsError, match="no three_state_output capacitance"):
        caps.report([item for item in every_class() if item["class"] != "three_state_output"], "tt_27", print)


# RUNS

@pytest.fixture(scope="module")
def files():
    return reduce.driver_files(ROOT / "build" / "drivers", "tt_27", CELLS)


@pytest.fixture(scope="module")
def library():
    return liberty.KitLibrary(ROOT / "build" / "lib" / "cerise_tt_27.lib")


@pytest.fixture(scope="module")
def tree_d(runner):
    """tree_d's reference runs at 355 ps, both edges: the three pin classes of its sinks and the net."""
    return playback.reference_runs(runner.run, KIT, CORNER, CELLS, [CASES["tree_d"]], slews=(355e-12,))


def test_tree_d_gives_each_class_its_figures(tree_d, files, library):
    rows = [item for run in tree_d for item in caps.rows_of(run, CELLS, files, CORNER, library)]
    assert {(item["class"], item["kind"]) for item in rows} == {
        ("three_state_output", "full"), ("three_state_output", "timing"), ("select", "full"), ("select", "timing"),
        ("enable", "full"), ("enable", "timing"), ("net_total", "full")}
    # On a rising input nand2b_2 B makes the net fall: y1 takes each pin's full-swing fall capacitance, and the
    # pi keeps it.
    (net,) = [item for item in rows if item["class"] == "net_total" and item["input_edge"] == "rise"]
    pins = sum(files[cell].pins[pin]["fall_capacitance"] for cell, pin in playback.stages(
        CASES["tree_d"], CELLS, "rise")[0].sinks.values())
    assert net["edge"] == "fall"
    assert net["model"] == pytest.approx(sum(CASES["tree_d"].read.nets["n0"].caps.values()) + pins, rel=1e-12, abs=0)
    assert pins != pytest.approx(sum(files[cell].pins[pin]["capacitance"] for cell, pin in playback.stages(
        CASES["tree_d"], CELLS, "rise")[0].sinks.values()), rel=1e-3, abs=0)


def test_a_missing_charge_fails_never_a_zero(tree_d, files, library):
    run = copy.deepcopy(tree_d[0])
    del run.playback.charges["s1:S"]
    with pytest.raises(caps.CapsError, match="no charge of s1:S"):
        caps.rows_of(run, CELLS, files, CORNER, library)
    run = copy.deepcopy(tree_d[0])
    del run.playback.net_charges["n0"]
    with pytest.raises(caps.CapsError, match="no charge into n0"):
        caps.rows_of(run, CELLS, files, CORNER, library)


def test_a_run_without_a_charge_figure_fails(runner):
    case = CASES["short_b"]
    job, plan = reference.reference_job(KIT, CORNER, CELLS, case.spef_path, case.verilog_path, "rise", 355e-12)
    (figures,) = runner.run([job])
    for name in plan.charges["s0:B1"]:
        spoilt = copy.deepcopy(figures)
        del spoilt["head"][name]
        with pytest.raises(reference.PlanError, match=f"no figure {re.escape(name)}"):
            reference.read_run(plan, spoilt)
    spoilt = copy.deepcopy(figures)
    spoilt["head"][plan.charges["s0:B1"][1]] = spoilt["head"][plan.charges["s0:B1"][3]]
    with pytest.raises(reference.PlanError, match="draws no charge"):
        reference.read_run(plan, spoilt)


def test_a_model_without_the_pin_fails(tree_d, files, library):
    spoilt = dict(files)
    broken = copy.copy(files["sg13g2_mux2_2"])
    broken.pins = {pin: values for pin, values in broken.pins.items() if pin != "S"}
    spoilt["sg13g2_mux2_2"] = broken
    with pytest.raises(caps.CapsError, match="no capacitance of S"):
        caps.rows_of(tree_d[0], CELLS, spoilt, CORNER, library)


def test_a_pin_is_set_against_the_liberty_capacitance(tree_d, files, library, tmp_path):
    text = (ROOT / "build" / "lib" / "cerise_tt_27.lib").read_text()
    cell = text[text.index("cell (sg13g2_mux2_2)"):]
    pin = cell[cell.index("pin (S)"):]
    at = pin.index("capacitance :") + len("capacitance :")
    printed = float(pin[at:pin.index(";", at)])
    rows = caps.rows_of(tree_d[0], CELLS, files, CORNER, library)
    (row,) = [item for item in rows if item["item"] == "s1:S" and item["kind"] == "full"]
    assert row["model"] == pytest.approx(printed * 1e-12, rel=1e-9, abs=0)
    # A Liberty without it fails
    start = text.index("capacitance :", text.index("pin (S)", text.index("cell (sg13g2_mux2_2)")))
    (tmp_path / "spoilt.lib").write_text(text[:start] + text[text.index("\n", start) + 1:])
    with pytest.raises(caps.CapsError, match="sg13g2_mux2_2 has no capacitance of pin S"):
        caps.rows_of(tree_d[0], CELLS, files, CORNER, liberty.KitLibrary(tmp_path / "spoilt.lib"))
