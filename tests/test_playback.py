import copy
import csv
import math
import re
import shutil
import types
from pathlib import Path

import pytest

from cerise import drivers, kit as kitmod, logic, pending, reduce
from cerise.prove import playback
from cerise.spice import pool
from cerise.units import PS

ROOT = Path(__file__).resolve().parent.parent
KIT = kitmod.kit()
CELLS = logic.load_cells(ports=kitmod.netlist_ports(KIT.cell_spice))
CASES = {case.name: case for case in playback.load_cases(ROOT / "tests" / "cases" / "recipes.toml",
                                                          ROOT / "tests" / "cases", CELLS)}


# FIGURES

@pytest.mark.parametrize("reference, model, inside", [
    (100e-12, 104.999e-12, True), (100e-12, 105.001e-12, False), (100e-12, 95.001e-12, True),
    (100e-12, 94.999e-12, False), (20e-12, 21.999e-12, True), (20e-12, 22.001e-12, False),
    (20e-12, 18.001e-12, True), (20e-12, 17.999e-12, False)])
def test_the_bound_is_five_percent_or_two_picoseconds(reference, model, inside):
    assert (playback.normalised(model, reference) <= 1) == inside


@pytest.mark.parametrize("reference, model", [(0.0, 1e-12), (-1e-12, 1e-12), (math.nan, 1e-12), (1e-12, math.inf)])
def test_a_delay_that_cannot_be_judged_fails(reference, model):
    with pytest.raises(playback.PlaybackError):
        playback.normalised(model, reference)


def row(case, sink, error, normalised, kind="long"):
    return {"case": case, "class": kind, "driver": "sg13g2_buf_8", "arc": "A positive_unate", "sense": "positive_unate",
            "input_edge": "rise", "output_edge": "rise", "input_slew": 18.6e-12, "sink": sink, "error": error,
            "sink_part": error / 2, "driver_part": error / 2, "normalised": normalised, "t50_reference": 100e-12,
            "t50_model": 100e-12 * (1 + error), "elmore_pessimism": 0.1}


def test_the_worst_is_taken_in_either_order():
    low, high = row("long_a", "s0:A", 0.01, 0.2), row("long_a", "s1:A", -0.04, 0.8)
    assert playback.worst([low, high], lambda item: abs(item["error"])) is high
    assert playback.worst([high, low], lambda item: abs(item["error"])) is high
    with pytest.raises(playback.PlaybackError):
        playback.worst([], lambda item: 0)


@pytest.mark.parametrize("values", [(0.999, 0.2), (0.2, 0.999)])
def test_the_gated_figure_is_the_worst_sink_just_inside(values):
    printed = []
    rows = [row("long_a", f"s{index}:A", value / 20, value) for index, value in enumerate(values)]
    assert playback.report(rows, "tt_27", printed.append) == (0.999, {})
    assert printed[-1] == "worst_normalised = 0.9990"
    assert "worst_pct_sg13g2_buf_8_A_positive_unate_in_rise_18p6ps_long = 4.9950" in printed
    assert not any(line.startswith("# left out") for line in printed)


def other_arc(item, when="!A_N"):
    return dict(item, driver="sg13g2_nand2b_2", arc=f"B negative_unate {when}", sense="negative_unate",
                output_edge="fall", case="tree_c")


@pytest.mark.parametrize("reverse", [False, True])
def test_an_arc_just_past_the_bound_is_left_out_and_listed(reverse):
    printed = []
    kept = [row("long_a", "s0:A", 0.04, 0.8), row("long_a", "s1:A", 0.01, 0.2)]
    missed = [other_arc(row("tree_c", "s0:A", 0.0501, 1.001)), other_arc(row("tree_c", "s1:B", 0.03, 0.6))]
    rows = (missed + kept)[::-1] if reverse else missed + kept
    figure, left = playback.report(rows, "tt_27", printed.append)
    assert figure == 0.8
    assert list(left) == [("sg13g2_nand2b_2", "B", "negative_unate", "!A_N", "fall")]
    assert left["sg13g2_nand2b_2", "B", "negative_unate", "!A_N", "fall"]["sink"] == "s0:A"
    assert printed[0].startswith("# left out: brief:arc:sg13g2_nand2b_2/B/negative_unate/!A_N/playback_fall/tt_27  "
                                 "left out of the driver file by playback: tree_c s0:A input rise at 18.6 ps")
    assert "normalised 1.001" in printed[0]
    assert "# no driver model: case tree_c, every arc that drives it is left out" in printed
    assert not any("group sg13g2_nand2b_2" in line for line in printed)


@pytest.mark.parametrize("values", [(1.001, 1.5), (1.5, 1.001)])
def test_with_every_arc_past_the_bound_no_figure_is_made(values):
    rows = [row("long_a", f"s{index}:A", value / 20, value) for index, value in enumerate(values)]
    with pytest.raises(playback.PlaybackError, match="no figure"):
        playback.report(rows, "tt_27", print)
    assert playback.left_out_rows(playback.missed_arcs(rows), "tt_27")[0][1].endswith("normalised 1.500)")


def test_no_rows_fail_the_report():
    with pytest.raises(playback.PlaybackError):
        playback.report([], "tt_27", print)


def test_a_waveform_runs_on_to_both_rails():
    points = [(10e-12, 0.012), (12e-12, 0.024), (50e-12, 1.176), (52e-12, 1.188)]
    found = playback.extended(points, 1.2, True)
    assert found[0] == (pytest.approx(8e-12, rel=1e-9, abs=0), 0.0)
    assert found[-1] == (pytest.approx(54e-12, rel=1e-9, abs=0), 1.2)
    falling = playback.extended([(t, 1.2 - v) for t, v in points], 1.2, False)
    assert falling[0][1] == 1.2 and falling[-1][1] == 0.0


# STAGES

def test_a_repeated_case_has_a_stage_below_its_repeater():
    first, second = playback.stages(CASES["repeated_a"], CELLS, "rise")
    assert (first.depth, second.depth) == (0, 1)
    assert second.above in first.sinks and CELLS[first.sinks[second.above][0]].repeater
    # nand2b_2 B inverts, buf_8 does not: both nets fall on a rising input.
    assert (first.edge, second.edge) == ("fall", "fall")


def test_a_tied_state_with_others_beside_it_takes_its_when_arc():
    (stage,) = playback.stages(CASES["tree_c"], CELLS, "fall")
    assert (stage.pin, stage.sense, stage.when, stage.edge) == ("C1", "negative_unate", "!A1&!A2&!B1&!B2", "rise")


# RUNS

@pytest.fixture(scope="module")
def files():
    return reduce.driver_files(ROOT / "build" / "drivers", "tt_27", CELLS)


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    with pool.Pool(KIT, build=tmp_path_factory.mktemp("build"), workers=2) as found:
        yield found


def played(runner, files, spoil=None, case="short_a"):
    """Rows of one case at tt_27, 355 ps, input rising; spoil(figures list, jobs) may garble the runs first."""
    def run(jobs):
        figures = copy.deepcopy(runner.run(jobs))
        if spoil:
            spoil(figures, jobs)
        return figures
    return playback.play(run, KIT, kitmod.corner("tt_27"), CELLS, files, [CASES[case]], slews=(355e-12,),
                         edges=("rise",))


@pytest.mark.spice
def test_short_a_plays_back_within_the_bound_with_its_parts_adding_up(runner, files):
    (found,) = played(runner, files)
    assert found["sink"] == "s0:A" and found["normalised"] < 1
    assert found["sink_part"] + found["driver_part"] == pytest.approx(found["error"], rel=1e-12, abs=1e-15)
    assert found["t50_reference"] > 0 and found["elmore"] > 0


@pytest.mark.spice
def test_a_run_without_a_sink_figure_fails(runner, files):
    def drop_reference(figures, jobs):
        head = figures[0]["head"]
        del head[next(name for name in head if name.startswith("t50"))]

    def drop_reduced(figures, jobs):
        if "reduced" in jobs[0].deck.splitlines()[0]:
            del figures[0]["head"]["sink0_t50"]

    for spoil in (drop_reference, drop_reduced):
        with pytest.raises(playback.PlaybackError):
            played(runner, files, spoil)


@pytest.mark.spice
def test_a_garbled_figure_fails(runner, files):
    def garble(figures, jobs):
        if "reduced" in jobs[0].deck.splitlines()[0]:
            figures[0]["head"] = {}
    with pytest.raises(playback.PlaybackError):
        played(runner, files, garble)


@pytest.mark.spice
def test_a_repeaters_stage_starts_from_the_models_own_time_and_slew(runner, files, monkeypatch):
    """repeated_a: the stage below the repeater takes the model's t50 and 20-80 % time at the repeater's input,
    which differ from the reference run's there."""
    seen = []
    trial = playback.trial

    def record(case, corner, files_, stage, slew, origin, pis, wires, waveform=None):
        seen.append((stage.depth, slew, origin, waveform is not None))
        return trial(case, corner, files_, stage, slew, origin, pis, wires, waveform)

    monkeypatch.setattr(playback, "trial", record)
    rows = played(runner, files, case="repeated_a")
    (above,) = [row for row in rows if row["stage"] == 1 and CELLS[row["sink_cell"]].repeater == row["sink"].split(":")[1]]
    second = [(slew, origin) for depth, slew, origin, last in seen if depth == 1 and last]
    assert second == [(pytest.approx(above["slew_model"], rel=1e-12, abs=0),
                       pytest.approx(above["t50_model"], rel=1e-12, abs=0))]
    assert above["slew_model"] != above["slew_reference"] and above["t50_model"] != above["t50_reference"]


@pytest.mark.spice
def test_long_a_plays_back_within_the_bound(runner, files):
    """long_a at tt_27, 18.6 ps, both input edges: every sink within 5 % or 2 ps. A long wire whose C the case builder
    lumps at its far end (the planted fault lumped_far_end, with the cases built again) fails it."""
    rows = playback.play(runner.run, KIT, kitmod.corner("tt_27"), CELLS, files, [CASES["long_a"]], slews=(18.6e-12,))
    assert len(rows) == 2
    for found in rows:
        assert found["normalised"] <= 1, (found["input_edge"], found["error"])


# LEAVING OUT

@pytest.fixture()
def copied(tmp_path):
    folder = tmp_path / "drivers"
    shutil.copytree(ROOT / "build" / "drivers" / "tt_27", folder / "tt_27")
    return folder


def test_a_left_out_arc_leaves_its_driver_file_and_its_cases_are_listed(copied):
    path = copied / "tt_27" / "sg13g2_nand2b_2.toml"
    before = drivers.Driver(path)
    assert ("B", "negative_unate", "fall", "") in before.tables
    after = drivers.leave_out(path, "B", "negative_unate", "", "fall", "repeated_a s0:A +5.1 %")
    assert ("B", "negative_unate", "fall", "") not in after.tables
    assert ("B", "negative_unate", "rise", "") in after.tables
    assert after.left_out["B", "negative_unate"] == "repeated_a s0:A +5.1 %"
    assert len(after.tables) == len(before.tables) - 1
    files = reduce.driver_files(copied, "tt_27", CELLS)
    found = playback.unmodelled(CASES.values(), CELLS, files)
    # nand2b_2 B drives short_a, tree_b, tree_d, repeated_a and repeated_d; it falls on a rising input.
    assert found == {(name, "rise"): "sg13g2_nand2b_2 B negative_unate output fall: repeated_a s0:A +5.1 %"
                     for name in ("short_a", "tree_b", "tree_d", "repeated_a", "repeated_d")}


def test_leaving_out_an_arc_that_is_not_there_fails(copied):
    path = copied / "tt_27" / "sg13g2_nand2b_2.toml"
    text = path.read_text()
    with pytest.raises(drivers.FitError, match="no single arc"):
        drivers.leave_out(path, "B", "positive_unate", "", "fall", "1 %")
    assert path.read_text() == text


def test_an_arc_neither_there_nor_left_out_fails(copied):
    path = copied / "tt_27" / "sg13g2_nand2b_2.toml"
    drivers.leave_out(path, "B", "negative_unate", "", "fall", "1 %")
    path.write_text(path.read_text().split("[[left_out]]")[0])
    files = reduce.driver_files(copied, "tt_27", CELLS)
    with pytest.raises(playback.PlaybackError, match="does not leave it out"):
        playback.unmodelled(CASES.values(), CELLS, files)


def test_the_bench_leaves_a_missed_arc_out_of_its_files_and_lists_it(copied, tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("brief:miss:x  a listed miss of 1 %\n")
    top = other_arc(row("tree_c", "s0:A", 0.0501, 1.001), when="")
    top = dict(top, driver="sg13g2_nand2b_2", arc="B negative_unate", case="short_a")
    playback.leave_out({playback.arc_key(top): top}, kitmod.corner("tt_27"), CELLS, copied.parent, listed)
    assert ("B", "negative_unate", "fall", "") not in drivers.Driver(copied / "tt_27" / "sg13g2_nand2b_2.toml").tables
    linear = (copied / "cerise_tt_27_linear.lib").read_text()
    assert "cell (sg13g2_nand2b_2)" in linear
    assert dict(pending.rows(listed.read_text()))["brief:arc:sg13g2_nand2b_2/B/negative_unate/playback_fall/tt_27"] \
        .startswith("left out of the driver file by playback: short_a s0:A input rise at 18.6 ps")
    # The linear library keeps B's rising edge and leaves its falling one out.
    nand = linear[linear.index("cell (sg13g2_nand2b_2)"):]
    nand = nand[:nand.index("\n  }\n") + 4]
    b = nand[nand.index('related_pin : "B"'):]
    b = b[:b.index("\n      }\n")]
    assert 'related_pin : "A_N"' in nand and "cell_rise" in b and "cell_fall" not in b and "fall_transition" not in b


# ROWS

def test_a_rows_error_is_its_t50s_difference_over_the_reference(tmp_path):
    """rows_of on made-up runs: error is (model t50 - reference t50) / reference t50, for a sink late and one early,
    and the CSV's error_pct is that of its two t50 columns."""
    stage = playback.Stage("n1", "d0:X", "sg13g2_buf_8", "A", "positive_unate", "", "rise",
                           {"s0:A": ("sg13g2_buf_8", "A"), "s1:A": ("sg13g2_buf_8", "A")}, None, 0)
    run = playback.Run(types.SimpleNamespace(name="tree_a", kind="tree"), "rise", 355e-12, [stage],
                       playback=types.SimpleNamespace(delays={"s0:A": 100e-12, "s1:A": 80e-12},
                                                      slews={"s0:A": 50e-12, "s1:A": 40e-12}))
    files = {"sg13g2_buf_8": types.SimpleNamespace(model=lambda pin, sense, edge, slew, when: (1e3, 20e-12))}
    found = {"n1": types.SimpleNamespace(slew=355e-12, pi=types.SimpleNamespace(near=1e-15, far=2e-15),
                                         taus={"s0:A": 5e-12, "s1:A": 6e-12})}
    timing = {"s0:A": (103e-12, 55e-12), "s1:A": (78e-12, 45e-12)}
    parts = {"s0:A": 101e-12, "s1:A": 79e-12}
    rows = playback.rows_of(run, kitmod.corner("tt_27"), CELLS, files, timing, parts, found)
    assert [row["error"] for row in rows] == [pytest.approx(0.03, rel=1e-9, abs=0), pytest.approx(-0.025, rel=1e-9, abs=0)]
    assert [row["driver_part"] for row in rows] == [pytest.approx(0.02, rel=1e-9, abs=0), pytest.approx(-0.0125, rel=1e-9, abs=0)]
    path = tmp_path / "tt_27.csv"
    playback.write_rows(path, rows)
    read = list(csv.DictReader(path.open()))
    assert [line["sink"] for line in read] == ["s0:A", "s1:A"]
    for line in read:
        model, reference_time = float(line["t50_model_ps"]), float(line["t50_reference_ps"])
        assert float(line["error_pct"]) == pytest.approx(100 * (model - reference_time) / reference_time, rel=1e-6, abs=0)


# BENCH

def test_the_bench_on_an_empty_build_fails_naming_its_drivers_folder(tmp_path, monkeypatch):
    """No driver file in the build folder: the bench fails naming build/drivers before any job pool is made."""
    made = []
    monkeypatch.setattr(pool, "Pool", lambda *args, **kwargs: made.append(args))
    build = tmp_path / "build"
    build.mkdir()
    with pytest.raises(drivers.FitError, match=rf"at tt_27 in {re.escape(str(build / 'drivers'))}; run `cerise characterise`"):
        playback.bench("tt_27", build, ROOT / "tests" / "cases" / "recipes.toml", ROOT / "tests" / "cases",
                       out=lambda line: None)
    assert made == []
