import builtins
import errno
import hashlib
import io
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from cerise import cli, kit as kitmod, logic, outputs, pending
from test_outputs import ROOT, command, project, snapshot  # noqa: F401 (project is a fixture)


# A BAD ROW OF THE PENDING LIST

def test_a_bad_row_of_the_list_is_named_by_the_list_and_its_line(project, capsys):
    text = pending.with_left_out(project.pending.read_text(), [("brief:arc:sg13g2_buf_8/A/positive_unate/tt_27",
                                                                "left out by a test: 7.1 %")])
    project.pending.write_text(text + "cerise:foo two\n")
    line = len(project.pending.read_text().splitlines())
    said = f"{project.pending}: line {line}: a row is KEY and a reason of three words or more: 'cerise:foo two'"
    assert command(project, "characterise", "--corner", "tt_27") == 2
    assert capsys.readouterr().err.splitlines() == [f"cerise: {said}"]
    assert project.calls == [] and not project.build.exists()
    assert cli.main(["pending", str(project.pending)]) == 2
    assert capsys.readouterr().err.splitlines() == [f"cerise pending: {said}"]


# A BUILD THAT CANNOT BE WRITTEN

@pytest.fixture
def read_only(monkeypatch):
    """read_only(folder): every call that would write under folder fails with EPERM, as under `chattr -R +i`.

    chattr needs root and a filesystem that keeps the flag; the calls themselves fail on any filesystem and
    for any user. The fixture proves its condition before it returns.
    """
    roots = []

    def under(path):
        if isinstance(path, int):
            return False
        found = Path(os.path.realpath(os.fsdecode(path)))
        return any(found == root or root in found.parents for root in roots)

    def refuse(path):
        raise PermissionError(errno.EPERM, os.strerror(errno.EPERM), os.fsdecode(path))

    def opener(real):
        def open_(file, mode="r", *args, **kwargs):
            if any(flag in mode for flag in "wax+") and under(file):
                refuse(file)
            return real(file, mode, *args, **kwargs)
        return open_

    def os_open(real):
        def open_(path, flags, *args, dir_fd=None, **kwargs):
            writes = os.O_WRONLY | os.O_RDWR | os.O_CREAT | os.O_TRUNC | os.O_APPEND
            if dir_fd is None and flags & writes and under(path):
                refuse(path)
            return real(path, flags, *args, dir_fd=dir_fd, **kwargs)
        return open_

    def one(real):
        def call(path, *args, **kwargs):
            if kwargs.get("dir_fd") is None and under(path):
                refuse(path)
            return real(path, *args, **kwargs)
        return call

    def two(real):
        def call(source, target, *args, **kwargs):
            for path in (source, target):
                if under(path):
                    refuse(path)
            return real(source, target, *args, **kwargs)
        return call

    monkeypatch.setattr(builtins, "open", opener(builtins.open))
    monkeypatch.setattr(io, "open", opener(io.open))
    monkeypatch.setattr(os, "open", os_open(os.open))
    for name in ("mkdir", "unlink", "remove", "rmdir"):
        monkeypatch.setattr(os, name, one(getattr(os, name)))
    for name in ("rename", "replace", "link"):
        monkeypatch.setattr(os, name, two(getattr(os, name)))

    def make(folder):
        roots.append(Path(folder).resolve())
        with pytest.raises(PermissionError):
            (Path(folder) / "trial").write_text("")
        with pytest.raises(PermissionError):
            Path(folder).rename(Path(folder).with_name("moved"))
    return make


@pytest.mark.parametrize("part, named", [(".", "run.lock"), ("lib", "lib")])
def test_a_build_that_cannot_be_written_fails_in_one_line_before_any_run(project, capsys, read_only, part, named):
    assert command(project, "characterise", "--corner", "tt_27") == 0
    before, listed = snapshot(project.build), project.pending.read_text()
    project.calls.clear()
    project.scale = 2.0
    read_only(project.build / part)
    capsys.readouterr()
    assert command(project, "characterise", "--cell", "sg13g2_buf_8", "--corner", "tt_27") == 2
    said = capsys.readouterr().err.splitlines()
    assert len(said) == 1 and said[0].startswith(f"cerise: {project.build / named}: cannot be written: "
                                                 f"{os.strerror(errno.EPERM)}"), said
    assert project.calls == []
    assert snapshot(project.build) == before and project.pending.read_text() == listed
    assert not list(project.build.parent.glob("build.stage-*"))


@pytest.mark.parametrize("stop, code, said", [
    (lambda path: PermissionError(errno.EPERM, os.strerror(errno.EPERM), os.fsdecode(path)), 2,
     f"cerise: DRIVERS: cannot be moved: {os.strerror(errno.EPERM)}; the swap was undone and no output in BUILD was "
     f"replaced"),
    (lambda path: KeyboardInterrupt(), 130, "cerise: interrupted: its ngspice runs were ended, and no output it stages was replaced"),
])
def test_a_swap_that_fails_or_is_interrupted_halfway_is_undone(project, capsys, monkeypatch, stop, code, said):
    assert command(project, "characterise", "--corner", "tt_27") == 0
    before, listed = snapshot(project.build), project.pending.read_text()
    project.scale = 2.0
    drivers, real = (project.build / "drivers").resolve(), os.rename

    def rename(source, target, *args, **kwargs):
        if Path(source) == drivers:
            raise stop(source)
        return real(source, target, *args, **kwargs)

    monkeypatch.setattr(os, "rename", rename)
    capsys.readouterr()
    assert command(project, "characterise", "--corner", "tt_27") == code
    last = said.replace("DRIVERS", str(drivers)).replace("BUILD", str(project.build.resolve()))
    assert capsys.readouterr().err.splitlines()[-1] == last
    assert snapshot(project.build) == before and project.pending.read_text() == listed
    assert not list(project.build.parent.glob("build.stage-*"))
    assert not list(project.pending.parent.glob(f".{project.pending.name}.staged"))


@pytest.mark.parametrize("where", ["plan", "list"])
def test_a_ctrl_c_at_the_plan_or_after_the_list_is_undone(project, capsys, monkeypatch, where):
    """Ctrl-C while the swap plan is written, or just after the pending list is replaced: the run exits 130, every
    output and the list are as they were, and no plan is left for a later command to finish."""
    assert command(project, "characterise", "--corner", "tt_27") == 0
    before, listed = snapshot(project.build), project.pending.read_text()
    project.scale = 2.0
    if where == "plan":
        real = outputs._write

        def write(path, text):
            if Path(path).name == outputs.SWAPPING:
                raise KeyboardInterrupt
            return real(path, text)

        monkeypatch.setattr(outputs, "_write", write)
    else:
        real, listing, stopped = os.replace, project.pending.resolve(), []

        def replace(source, target, *args, **kwargs):
            real(source, target, *args, **kwargs)
            # Once: the undo puts the old list back with os.replace too
            if Path(target) == listing and not stopped:
                stopped.append(target)
                raise KeyboardInterrupt

        monkeypatch.setattr(os, "replace", replace)
    assert command(project, "characterise", "--corner", "tt_27") == 130
    monkeypatch.undo()
    assert snapshot(project.build) == before and project.pending.read_text() == listed
    assert not list(project.build.parent.glob("build.stage-*"))


# A SWAP CUT SHORT, AND THE COMMANDS THAT READ BUILD/

# A run of made-up results killed as build/drivers has gone aside, before the new one comes in.
KILLED_AT_THE_SWAP = """
import os, pathlib, signal, sys
import pytest
from cerise import characterise, cli
import test_outputs

patch = pytest.MonkeyPatch()
patch.setattr(characterise, "characterise_cell", lambda run, kit, corner, cell, **_: test_outputs.made_up(cell, 2.0))
patch.setattr(characterise, "pin_caps", test_outputs.fake_caps)
patch.setattr(characterise, "timing_caps", test_outputs.fake_timing_caps)
drivers, real = pathlib.Path(sys.argv[1]).resolve() / "drivers", pathlib.Path.rename


def rename(self, target):
    moved = real(self, target)
    if self == drivers:
        os.kill(os.getpid(), signal.SIGKILL)
    return moved


patch.setattr(pathlib.Path, "rename", rename)
cli.main(["characterise", "--corner", "tt_27", "--build", sys.argv[1], "--pending", sys.argv[2], "--workers", "1"])
"""


def killed_at_the_swap(project):
    """(stage, {path: sha256}): the stage of a run killed halfway through its swap, and the outputs it staged."""
    assert command(project, "characterise", "--corner", "tt_27") == 0
    run = subprocess.run([sys.executable, "-c", KILLED_AT_THE_SWAP, str(project.build), str(project.pending)], cwd=ROOT,
                         env=os.environ | {"PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "tests")])},
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == -signal.SIGKILL, run.stderr
    (stage,) = project.build.parent.glob("build.stage-*")
    assert (stage / outputs.SWAPPING).is_file() and not (project.build / "drivers").exists()
    staged = {}
    for name in outputs.FOLDERS:
        folder = stage / "new" / name if (stage / "new" / name).is_dir() else project.build / name
        staged |= {str(path.relative_to(folder.parent)): hashlib.sha256(path.read_bytes()).hexdigest()
                   for path in sorted(folder.rglob("*")) if path.is_file()}
    return stage, staged


@pytest.mark.parametrize("words", [
    ["reduce", "--spef", "tests/cases/short_a.spef", "--corner", "tt_27", "--out", "OUT"],
    ["prove", "kit", "--corner", "tt_27", "--pending", "PENDING"],
])
def test_a_command_that_reads_build_finishes_a_swap_cut_short_first(project, capsys, tmp_path, words):
    stage, staged = killed_at_the_swap(project)
    words = [{"OUT": str(tmp_path / "out"), "PENDING": str(project.pending)}.get(word, word) for word in words]
    capsys.readouterr()
    assert cli.main([*words, "--build", str(project.build)]) == 0
    said = capsys.readouterr().err.splitlines()
    assert said[0] == f"cerise: finished the swap into {project.build.resolve()} that a stopped run left halfway ({stage})"
    assert snapshot(project.build) == staged and not stage.exists()


def test_a_command_that_reads_build_refuses_a_swap_under_way(tmp_path):
    build = tmp_path / "build"
    with outputs.Stage(build) as run:
        run.path("lib").mkdir()
        (run.root / outputs.SWAPPING).write_text('{"folders": [], "files": []}')
        marker = re.escape(str(run.root / outputs.SWAPPING))
        with pytest.raises(outputs.OutputError, match=f"^{marker}: a swap into {re.escape(str(build))} is under way"):
            outputs.settle(build, wait=0.2)
        (run.root / outputs.SWAPPING).unlink()
    assert outputs.settle(build) == []


# CELLS.TOML AGAINST THE KIT'S NETLIST

BUF_8 = '  [sg13g2_buf_8.pins.A]\n  class = "data"\n  sink = {}\n'
HEAD = 'function = "A"\nrepeater = "A"\nmax_capacitance = 2.4\n'


@pytest.mark.parametrize("old, new, said", [
    (BUF_8, BUF_8 + BUF_8.replace(".A]", ".B]"),
     "sg13g2_buf_8 has pin B, which is no port of the cell in the kit's netlist (X A VDD VSS)"),
    (HEAD + BUF_8, HEAD.replace('"A"', '"A1"') + BUF_8.replace(".A]", ".A1]"),
     "sg13g2_buf_8 has pin A1, which is no port of the cell in the kit's netlist (X A VDD VSS)"),
])
def test_a_pin_that_the_netlist_lacks_fails_before_any_run(project, capsys, monkeypatch, tmp_path, old, new, said):
    assert command(project, "characterise", "--corner", "tt_27") == 0
    before = snapshot(project.build)
    project.calls.clear()
    text = logic.CELLS.read_text()
    assert old in text
    cells = tmp_path / "cells.toml"
    cells.write_text(text.replace(old, new, 1))
    monkeypatch.setattr(logic, "CELLS", cells)
    capsys.readouterr()
    for words in (["characterise", "--corner", "tt_27", "--cell", "sg13g2_buf_8"],
                  ["reduce", "--spef", "tests/cases/short_a.spef", "--out", str(tmp_path / "out")],
                  ["prove", "kit", "--corner", "tt_27"]):
        assert cli.main([*words, "--build", str(project.build)]) == 2
        assert capsys.readouterr().err.splitlines() == [f"cerise: {cells}: {said}"], words
    assert project.calls == [] and snapshot(project.build) == before and not (tmp_path / "out").exists()


def test_an_output_or_a_port_that_does_not_match_the_netlist_fails(tmp_path, kit):
    ports = kitmod.netlist_ports(kit.cell_spice)
    cells = tmp_path / "cells.toml"
    cells.write_text(logic.CELLS.read_text().replace('output = "X"\nfunction = "A"', 'output = "Y"\nfunction = "A"', 1))
    with pytest.raises(logic.FunctionError, match=re.escape(f"{cells}: sg13g2_buf_8 has output Y, which is no port")):
        logic.load_cells(cells, ports=ports)
    with pytest.raises(logic.FunctionError, match=re.escape(f"{logic.CELLS}: sg13g2_buf_8 lacks the port B of the "
                                                            "kit's netlist (X A B VDD VSS)")):
        logic.load_cells(ports=ports | {"sg13g2_buf_8": ("X", "A", "B", "VDD", "VSS")})


def test_a_command_that_reads_build_fails_when_a_run_swaps_it_meanwhile(project, capsys, monkeypatch):
    """`prove kit` while another run swaps build/lib in (its folder renamed aside, a new one put in place): the command
    exits 2 naming the folder, since its figures may mix two runs' outputs; on a build left alone it exits 0."""
    from cerise.prove import kit as kitbench
    assert command(project, "characterise", "--corner", "tt_27") == 0
    library = project.build / "lib"

    def swapped(*args, **kwargs):
        library.rename(project.build / "lib.old")
        library.mkdir()

    monkeypatch.setattr(kitbench, "bench", lambda *args, **kwargs: None)
    assert cli.main(["prove", "kit", "--build", str(project.build)]) == 0
    monkeypatch.setattr(kitbench, "bench", swapped)
    capsys.readouterr()
    assert cli.main(["prove", "kit", "--build", str(project.build)]) == 2
    assert capsys.readouterr().err.splitlines()[-1] == (
        f"cerise: {project.build.resolve()}: a run swapped lib in while this command read it, so its figures may mix "
        f"two runs' outputs; run it again")
