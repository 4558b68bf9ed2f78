import dataclasses
import hashlib
import json
import os
import re
import subprocess
import types
from pathlib import Path

import numpy as np
import pytest

from cerise import cases, characterise, cli, drivers, kit as kitmod, logic, outputs, pending
from cerise.spice import pool
from conftest import KILLED

ROOT = Path(__file__).resolve().parent.parent
BUILT = ["sg13g2_buf_8", "sg13g2_a221oi_1", "sg13g2_mux2_2", "sg13g2_xnor2_1", "sg13g2_nand2b_2", "sg13g2_ebufn_2",
         "sg13g2_inv_1"]

# Three slews keep the fits of a made-up run short; the reference slew must be among them.
SLEWS = (18.6e-12, characterise.REFERENCE_SLEW, 2507.4e-12)  # s
TIED = cases.tied_states(ROOT / "tests" / "cases" / "recipes.toml", ROOT / "tests" / "cases",
                         logic.load_cells(ports=kitmod.netlist_ports(kitmod.kit().cell_spice)))


# MADE-UP RESULTS

def made_up(cell, scale=1.0):
    """A CellResult of plausible tables, delay = scale (10 ps + 1 kohm C + 0.1 slew), without ngspice."""
    loads = characterise.loads_for(cell)
    slew, load = np.meshgrid(SLEWS, loads, indexing="ij")
    delay = scale * (10e-12 + 1e3 * load + 0.1 * slew)
    groups = [characterise.TimingGroup(pin, sense, "", {"rise": delay, "fall": 1.1 * delay},
                                       {"rise": 2 * delay, "fall": 2.2 * delay})
              for pin, sense in dict.fromkeys((arc.pin, arc.sense) for arc in cell.arcs())]
    groups += [characterise.TimingGroup(arc.pin, arc.sense, "", {"rise": delay, "fall": 1.1 * delay},
                                        {"rise": 2 * delay, "fall": 2.2 * delay}, arc.kind)
               for arc in {arc.kind: arc for arc in cell.three_state_arcs()}.values()]
    # The when arc of each state that a case ties the cell in, as characterise_cell tables it
    for pin, levels in TIED.get(cell.name, []):
        arc = next(arc for arc in cell.arcs() if arc.pin == pin and arc.levels == dict(levels))
        if len([other for other in cell.arcs() if (other.pin, other.sense) == (arc.pin, arc.sense)]) > 1:
            groups.append(characterise.TimingGroup(arc.pin, arc.sense, arc.when, {"rise": delay, "fall": 1.1 * delay},
                                                   {"rise": 2 * delay, "fall": 2.2 * delay}))
    caps = {pin: {"rise_capacitance": 2e-15, "fall_capacitance": 2.2e-15, "capacitance": 2.1e-15} for pin in cell.pins}
    return characterise.CellResult(cell, SLEWS, loads, groups, caps, [], [], fake_timing_caps(None, None, None, cell,
                                                                                              None, SLEWS))


def fake_caps(run, kit, corner, cell, load):
    return {pin: {"rise_capacitance": 3e-15, "fall_capacitance": 3.3e-15, "capacitance": 3.15e-15} for pin in cell.pins}


def fake_timing_caps(run, kit, corner, cell, load, slews):
    return {pin: {"slews": list(slews), "rise": [1.9e-15] * len(slews), "fall": [2.0e-15] * len(slews)} for pin in cell.pins}


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A build folder and a pending list of the test's own; characterisation is made up unless a test says otherwise."""
    space = types.SimpleNamespace(build=tmp_path / "build", pending=tmp_path / "pending", calls=[], behaviour={}, scale=1.0)
    space.pending.write_text(pending.with_left_out((ROOT / "signoff" / "pending").read_text(), []))

    def characterise_cell(run, kit, corner, cell, slews=None, loads=None, tied=(), submit=None):
        space.calls.append((corner.name, cell.name))
        behaviour = space.behaviour.get((corner.name, cell.name))
        if behaviour:
            return behaviour(run, kit, corner, cell)
        return made_up(cell, space.scale)

    monkeypatch.setattr(characterise, "characterise_cell", characterise_cell)
    monkeypatch.setattr(characterise, "pin_caps", fake_caps)
    monkeypatch.setattr(characterise, "timing_caps", fake_timing_caps)
    monkeypatch.chdir(ROOT)
    return space


def command(project, *words):
    return cli.main([*words, "--build", str(project.build), "--pending", str(project.pending), "--workers", "1"])


def snapshot(build):
    """{path: sha256} of every output file under build/."""
    return {str(path.relative_to(build)): hashlib.sha256(path.read_bytes()).hexdigest()
            for folder in outputs.FOLDERS for path in sorted((build / folder).rglob("*")) if path.is_file()}


def library_cells(path):
    return [line.split("(")[1].split(")")[0] for line in path.read_text().splitlines() if line.startswith("  cell (")]


# A FAILED RUN

def test_a_failed_run_exits_non_zero_names_every_failure_and_keeps_every_output(project, capsys, fake_ngspice):
    assert command(project, "all") == 0
    before = snapshot(project.build)
    pending_before = project.pending.read_text()

    def rejected(run, kit, corner, cell):
        bad = pool.Job("* a deck that ngspice rejects\nxbad in out no_such_subckt\n.end\n", needs=("t50",))
        return run([bad])

    def killed(run, kit, corner, cell):
        return run([pool.Job("* kill: a job whose ngspice is killed\n.end\n", name="killed job")])

    fake_ngspice(KILLED)
    project.behaviour = {("ss_125", "sg13g2_xnor2_1"): rejected, ("tt_27", "sg13g2_mux2_2"): killed}
    project.scale = 2.0
    assert command(project, "all") == 1
    said = capsys.readouterr().err
    assert "FAILED ss_125 sg13g2_xnor2_1" in said and "deck.sp" in said
    assert re.search(r"FAILED tt_27 sg13g2_mux2_2: \S*deck.sp: ngspice exited with -9", said)
    assert "2 failed; no output" in said
    assert snapshot(project.build) == before
    assert project.pending.read_text() == pending_before
    assert not list(project.build.parent.glob("build.stage-*"))


# A RUN LIMITED TO SOME CELLS

def test_a_run_with_cell_merges_into_every_library(project):
    assert command(project, "characterise", "--corner", "tt_27") == 0
    nand = (project.build / "drivers" / "tt_27" / "sg13g2_nand2b_2.toml").read_text()
    project.scale = 3.0
    project.calls.clear()
    assert command(project, "characterise", "--corner", "tt_27", "--cell", "sg13g2_buf_8", "--cell", "sg13g2_buf_8") == 0
    assert project.calls == [("tt_27", "sg13g2_buf_8")]
    library = project.build / "lib" / "cerise_tt_27.lib"
    assert library_cells(library) == BUILT
    assert (project.build / "drivers" / "tt_27" / "sg13g2_nand2b_2.toml").read_text() == nand
    fresh = drivers.Driver(project.build / "drivers" / "tt_27" / "sg13g2_buf_8.toml")
    rd, d0 = fresh.model("A", "positive_unate", "rise")
    assert rd == pytest.approx(3e3, rel=1e-9, abs=0) and d0 == pytest.approx(3 * (10e-12 + 0.1 * characterise.REFERENCE_SLEW), rel=1e-9, abs=0)


def test_a_run_with_cell_on_an_empty_build_writes_nothing(project, capsys):
    assert command(project, "characterise", "--corner", "tt_27", "--cell", "sg13g2_buf_8") == 2
    assert "no result of sg13g2_a221oi_1 at tt_27" in capsys.readouterr().err
    assert not project.build.exists() or snapshot(project.build) == {}


def test_an_unbuilt_cell_fails_and_writes_nothing(project, capsys, monkeypatch):
    """A cell that cells.toml marks built = false (here ebufn_2, marked so for the test) is refused by --cell."""
    real = logic.load_cells

    def unbuilt(*args, **kwargs):
        cells = real(*args, **kwargs)
        cells["sg13g2_ebufn_2"] = dataclasses.replace(cells["sg13g2_ebufn_2"], built=False)
        return cells

    monkeypatch.setattr(logic, "load_cells", unbuilt)
    assert command(project, "characterise", "--cell", "sg13g2_ebufn_2") == 2
    assert "sg13g2_ebufn_2 is not built yet" in capsys.readouterr().err
    assert project.calls == [] and not project.build.exists()


@pytest.mark.parametrize("words, said", [
    (["--cell", "sg13g2_nocell"], "unknown cell 'sg13g2_nocell'"),
    (["--corner", "nocorner"], "unknown corner 'nocorner'; the corners are ff_m40, tt_27, ss_125"),
])
def test_unknown_or_unbuilt_names_fail_and_write_nothing(project, capsys, words, said):
    assert command(project, "characterise", *words) == 2
    assert said in capsys.readouterr().err
    assert project.calls == [] and not project.build.exists()


# A MEASURED MISS

def test_a_measured_miss_leaves_the_cell_out_lists_it_and_exits_zero(project):
    def missed(run, kit, corner, cell):
        raise characterise.InputError("sg13g2_mux2_2 S when A0&!A1 input rise: the input's 20-80 % time is 40.2 ps, "
                                      "not the table's 40 ps")

    project.behaviour = {("ss_125", "sg13g2_mux2_2"): missed}
    assert command(project, "all") == 0
    assert library_cells(project.build / "lib" / "cerise_ss_125.lib") == [name for name in BUILT if name != "sg13g2_mux2_2"]
    assert library_cells(project.build / "lib" / "cerise_tt_27.lib") == BUILT
    text = (project.build / "drivers" / "ss_125" / "sg13g2_mux2_2.toml").read_text()
    assert "left out of the library at ss_125" in text and "[[arcs]]" not in text
    rows = dict(pending.rows(project.pending.read_text()))
    assert "40.2 ps" in rows["cerise:liberty:sg13g2_mux2_2/ss_125/present"]
    assert pending.faults(pending.rows(project.pending.read_text()), {"kit"}) == []
    assert (project.build / "reduced" / "ss_125" / "short_a.elmore.csv").is_file()

    # The cell passes again: its row leaves the list, and the rest of the list is as it was.
    project.behaviour = {}
    assert command(project, "characterise", "--corner", "ss_125", "--cell", "sg13g2_mux2_2") == 0
    assert project.pending.read_text() == pending.with_left_out((ROOT / "signoff" / "pending").read_text(), [])
    assert library_cells(project.build / "lib" / "cerise_ss_125.lib") == BUILT


def test_a_left_out_sample_cell_drops_the_sample(project):
    assert command(project, "characterise", "--corner", "tt_27") == 0
    sample = project.build / "samples" / "cerise_tt_27_sg13g2_buf_8.lib"
    assert sample.is_file()

    def missed(run, kit, corner, cell):
        raise characterise.Miss("sg13g2_buf_8: every arc missed; A positive_unate the input is 40.2 ps")

    project.behaviour = {("tt_27", "sg13g2_buf_8"): missed}
    assert command(project, "characterise", "--corner", "tt_27", "--cell", "sg13g2_buf_8") == 0
    assert not sample.exists()
    assert "cerise:liberty:sg13g2_buf_8/tt_27/present" in dict(pending.rows(project.pending.read_text()))


def test_a_missed_arc_leaves_the_arc_out_and_lists_it(project):
    def one_arc_missed(run, kit, corner, cell):
        result = made_up(cell)
        result.groups = [group for group in result.groups if (group.related, group.sense) != ("S", "negative_unate")]
        result.left_out.append(("S", "negative_unate", "when A0&!A1 input rise: the input is 40.2 ps, not 40 ps"))
        return result

    project.behaviour = {("tt_27", "sg13g2_mux2_2"): one_arc_missed}
    assert command(project, "characterise", "--corner", "tt_27") == 0
    text = (project.build / "lib" / "cerise_tt_27.lib").read_text()
    mux = text[text.index("cell (sg13g2_mux2_2)"):text.index("cell (sg13g2_xnor2_1)")]
    assert "timing_sense : negative_unate" not in mux and "timing_sense : positive_unate" in mux
    rows = dict(pending.rows(project.pending.read_text()))
    assert "40.2 ps" in rows["brief:arc:sg13g2_mux2_2/S/negative_unate/tt_27"]
    assert pending.faults(pending.rows(project.pending.read_text()), {"kit"}) == []


def test_a_corner_whose_every_cell_missed_has_no_library_and_is_listed(project):
    def missed(run, kit, corner, cell):
        raise characterise.Miss(f"{cell.name}: every arc missed; the input is 40.2 ps, not 40 ps")

    project.behaviour = {("ss_125", name): missed for name in BUILT}
    assert command(project, "characterise") == 0
    assert not (project.build / "lib" / "cerise_ss_125.lib").exists()
    assert not (project.build / "drivers" / "cerise_ss_125_linear.lib").exists()
    assert (project.build / "lib" / "cerise_tt_27.lib").is_file()
    rows = dict(pending.rows(project.pending.read_text()))
    assert "40.2 ps" in rows["cerise:liberty:ss_125/present"]
    assert not [key for key in rows if key.startswith("cerise:liberty:sg13g2_") and "/ss_125/" in key]


def test_a_build_of_its_own_writes_no_pending_list_unless_one_is_named(project, capsys):
    def missed(run, kit, corner, cell):
        raise characterise.Miss("sg13g2_buf_8: every arc missed; the input is 40.2 ps")

    project.behaviour = {("tt_27", "sg13g2_buf_8"): missed}
    before = (ROOT / "signoff" / "pending").read_text()
    words = ["characterise", "--corner", "tt_27", "--build", str(project.build), "--workers", "1"]
    assert cli.main(words) == 0
    assert (ROOT / "signoff" / "pending").read_text() == before
    assert "not written to a pending list" in capsys.readouterr().err


def test_a_pending_list_that_cannot_be_written_stops_the_run_before_the_swap(project, capsys):
    assert command(project, "characterise", "--corner", "tt_27") == 0
    before = snapshot(project.build)
    (project.pending.parent / f".{project.pending.name}.staged").mkdir()
    project.scale = 2.0
    assert command(project, "characterise", "--corner", "tt_27") == 2
    assert "cannot be written" in capsys.readouterr().err
    assert snapshot(project.build) == before


def test_a_missing_pending_list_fails_before_any_run(project, capsys):
    project.pending.unlink()
    assert command(project, "characterise", "--corner", "tt_27") == 2
    assert "cannot be read" in capsys.readouterr().err and project.calls == []


# THE SWAP

def test_a_swap_cut_short_is_finished_by_the_next_run(tmp_path):
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "old.lib").write_text("old")
    (build / "drivers").mkdir()
    (build / "drivers" / "old.toml").write_text("old")
    gone = subprocess.Popen(["true"])
    gone.wait()
    root = tmp_path / f"build.stage-{gone.pid}"
    (root / "new" / "lib").mkdir(parents=True)
    (root / "new" / "lib" / "new.lib").write_text("new")
    (root / "new" / "drivers").mkdir()
    (root / "new" / "drivers" / "new.toml").write_text("new")
    (root / "old").mkdir()
    # Cut short after the first folder moved aside.
    (build / "lib").rename(root / "old" / "lib")
    (root / outputs.SWAPPING).write_text('{"folders": ["lib", "drivers"], "files": []}')
    outputs.recover(build, locked=True)
    assert sorted(path.name for path in build.rglob("*") if path.is_file()) == ["new.lib", "new.toml"]
    assert not root.exists()


def test_a_second_run_waits_for_none_and_fails_while_the_first_holds_the_lock(tmp_path):
    build = tmp_path / "build"
    with outputs.Stage(build) as first:
        first.path("lib").mkdir()
        with pytest.raises(outputs.OutputError, match=f"another run \\(pid {os.getpid()}\\) is writing"):
            with outputs.Stage(build):
                pass
        assert first.root.exists()
    with outputs.Stage(build):
        pass
    with pytest.raises(outputs.OutputError, match="only a run that holds"):
        outputs.recover(build)


def test_a_garbled_swap_plan_fails(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    gone = subprocess.Popen(["true"])
    gone.wait()
    root = tmp_path / f"build.stage-{gone.pid}"
    root.mkdir()
    (root / outputs.SWAPPING).write_bytes(b"\x00\xff")
    with pytest.raises(outputs.OutputError, match="cannot be read"):
        outputs.recover(build, locked=True)


# STORED RESULTS

def test_a_stored_result_reads_back_exactly(tmp_path, kit):
    cell = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))["sg13g2_mux2_2"]
    result = made_up(cell, 1 / 3)
    first = result.groups[0]
    result.groups.append(characterise.TimingGroup(first.related, first.sense, "!A1&!S", first.delay, first.transition))
    result.left_out.append(("S", "negative_unate", "the input's 20-80 % time is 40.2 ps, not the table's 40 ps"))
    result.groups = [group for group in result.groups if (group.related, group.sense) != ("S", "negative_unate")]
    outputs.save_result(tmp_path, "tt_27", result, "made by this test")
    again = outputs.load(tmp_path, "tt_27", cell, "made by this test")
    assert again.left_out == result.left_out
    assert again.slews == result.slews and again.loads == result.loads and again.caps == result.caps
    for one, other in zip(result.groups, again.groups, strict=True):
        assert (one.related, one.sense, one.when) == (other.related, other.sense, other.when)
        assert all((one.delay[edge] == other.delay[edge]).all() for edge in one.delay)
    assert outputs.load(tmp_path, "ss_125", cell) is None
    with pytest.raises(outputs.OutputError, match="made by other sources"):
        outputs.load(tmp_path, "tt_27", cell, "made by another version")


@pytest.mark.parametrize("garble", [
    lambda data: "{" + json.dumps(data)[: 200],
    lambda data: data | {"corner": "ss_125"},
    lambda data: data | {"slews": [1.0] + data["slews"]},
    lambda data: data | {"loads": [float("nan")] + data["loads"][1:]},
    lambda data: data | {"groups": []},
    lambda data: data | {"groups": data["groups"][1:]},
    lambda data: data | {"groups": [data["groups"][0] | {"related": "Q"}] + data["groups"][1:]},
    lambda data: data | {"groups": [data["groups"][0] | {"delay": {"rise": data["groups"][0]["delay"]["rise"]},
                                                          "transition": {"rise": data["groups"][0]["delay"]["rise"]}}]
                         + data["groups"][1:]},
    lambda data: data | {"groups": [data["groups"][0] | {"delay": {"rise": data["groups"][0]["delay"]["rise"]}}]
                         + data["groups"][1:]},
    lambda data: data | {"groups": data["groups"] + [data["groups"][0] | {"when": "S", "delay": {}, "transition": {}}]},
    lambda data: data | {"groups": data["groups"] + [data["groups"][0] | {
        "when": "S", "delay": {"fall": data["groups"][0]["delay"]["fall"]},
        "transition": {"fall": data["groups"][0]["transition"]["fall"]}}]},
    lambda data: data | {"groups": data["groups"] + [data["groups"][0] | {"when": "S", "delay": {"up": [[0.0]]},
                                                                          "transition": {"up": [[0.0]]}}]},
    lambda data: data | {"groups": [data["groups"][0] | {"delay": data["groups"][0]["delay"] | {"rise": [[1e-11]]}}]
                         + data["groups"][1:]},
    lambda data: data | {"caps": {}},
    lambda data: data | {"caps": data["caps"] | {"S": {"capacitance": float("nan"), "rise_capacitance": 1e-15,
                                                        "fall_capacitance": 1e-15}}},
    lambda data: data | {"caps": data["caps"] | {"S": {"capacitance": -1e-15, "rise_capacitance": 1e-15,
                                                        "fall_capacitance": 1e-15}}},
    lambda data: data | {"notes": "a note"},
    lambda data: data | {"left_out": [["S", "negative_unate", ""]]},
    lambda data: {"cell": data["cell"], "corner": data["corner"], "made_by": data["made_by"], "left_out_cell": ""},
    lambda data: [data],
])
def test_a_garbled_stored_result_fails(tmp_path, kit, garble):
    cell = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))["sg13g2_mux2_2"]
    outputs.save_result(tmp_path, "tt_27", made_up(cell), "made by this test")
    path = tmp_path / "tt_27" / "sg13g2_mux2_2.json"
    changed = garble(json.loads(path.read_text()))
    path.write_text(changed if isinstance(changed, str) else json.dumps(changed))
    with pytest.raises(outputs.OutputError, match="sg13g2_mux2_2.json: cannot be read"):
        outputs.load(tmp_path, "tt_27", cell, "made by this test")


# THE PENDING LIST'S LEFT-OUT BLOCK

def test_left_out_block_is_rewritten_whole_and_garbled_blocks_fail():
    base = "brief:model:tree  five node kinds not built\n"
    one = pending.with_left_out(base, [("cerise:liberty:x/tt_27/present", "left out: 7.1 % at 2.5 ns")])
    assert one.startswith(base) and pending.BEGIN in one and "7.1 %" in one
    two = pending.with_left_out(one, [("cerise:liberty:y/ss_125/present", "left out: 3 ps off")])
    assert "7.1 %" not in two and "3 ps off" in two and two.count(pending.BEGIN) == 1
    assert pending.with_left_out(two, []) == base
    with pytest.raises(pending.PendingError, match="garbled"):
        pending.with_left_out(one.replace(pending.END, ""), [])
    with pytest.raises(pending.PendingError, match="garbled"):
        pending.with_left_out(one + pending.BEGIN + "\n", [])


# THE COMMAND LINE'S ERRORS

def test_every_error_kind_of_the_project_is_one_line():
    import importlib
    import inspect
    import pkgutil
    import cerise
    kinds = []
    for info in pkgutil.walk_packages(cerise.__path__, "cerise."):
        module = importlib.import_module(info.name)
        kinds += [item for _, item in inspect.getmembers(module, inspect.isclass)
                  if issubclass(item, Exception) and item.__module__ == info.name]
    assert kinds
    missing = [kind.__qualname__ for kind in kinds if not issubclass(kind, cli.ERRORS)]
    assert missing == []


def test_an_unexpected_exception_keeps_its_traceback(project, monkeypatch):
    def broken(run, kit, corner, cell):
        raise ZeroDivisionError("a bug")

    project.behaviour = {("tt_27", "sg13g2_buf_8"): broken}
    with pytest.raises(ZeroDivisionError):
        command(project, "characterise", "--corner", "tt_27")
    assert not project.build.exists() or snapshot(project.build) == {}


def test_what_made_a_result_holds_every_deck_that_characterise_fills():
    text = (ROOT / "cerise" / "characterise.py").read_text()
    assert sorted(f"{name}.sp" for name in set(re.findall(r'template\("(\w+)"\)', text))) == sorted(outputs.DECKS)
