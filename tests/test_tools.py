import time
from pathlib import Path

import pytest

from cerise import kit as kitmod, tools

DESIGN = Path(__file__).resolve().parent / "cases" / "map_small.v"


def test_yosys_maps_with_term_unset_from_a_long_folder(tmp_path, monkeypatch):
    """The caller has no TERM (a cron job, a container) and a folder of 36 characters or more: ABC used to hang
    there until killed. The mapping ends, and maps every gate to the library (the kit's typical Liberty, which
    holds an inverter; the project's own libraries are mapped in test_yosys_map)."""
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    assert len(str(tmp_path)) >= 36
    library = kitmod.kit().root / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    began = time.time()
    done = tools.run(["yosys", "-q", "-p", f"libcache -scl -disable; read_verilog {DESIGN}; synth -top map_small; "
                      f"abc -liberty {library}; opt_clean; select -assert-none t:$_*; stat"], cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert time.time() - began < 60


def test_a_tool_past_its_bound_is_ended(tmp_path):
    """A tool that never ends fails at its bound, naming its command, with its children."""
    began = time.time()
    with pytest.raises(tools.ToolError, match=r"^`sh -c sleep 600 & echo \$! > child; wait` ran past its bound of 1 s"):
        tools.run(["sh", "-c", "sleep 600 & echo $! > child; wait"], cwd=tmp_path, bound=1)
    assert time.time() - began < 20
    assert not alive(int((tmp_path / "child").read_text()))


def alive(pid):
    """Whether a process runs: it exists and is no zombie (PID 1 of a container may reap late or never)."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def test_a_missing_tool_fails():
    with pytest.raises(tools.ToolError, match="no_such_tool is not on PATH"):
        tools.run(["no_such_tool", "-v"], bound=1)


def test_a_tool_without_a_bound_is_refused():
    with pytest.raises(KeyError):
        tools.run(["sh", "-c", "true"])
