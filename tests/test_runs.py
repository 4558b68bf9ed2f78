import os
import signal
import subprocess
import sys
import time
from pathlib import Path

from cerise import outputs

ROOT = Path(__file__).resolve().parent.parent
INTERRUPTED = "cerise: interrupted: its ngspice runs were ended, and no output it stages was replaced"


def alive(pid):
    """Whether a process runs: it exists and is no zombie."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except (FileNotFoundError, IndexError):
        return False


def runs_under(folder):
    """The live processes whose working folder lies under folder (ngspice runs in its job's folder)."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue
        if cwd.startswith(str(folder)) and alive(int(entry.name)):
            found.append(int(entry.name))
    return found


def start(build):
    """`cerise characterise` of one cell at one corner in a session of its own, once its first ngspice runs; its
    stderr goes to build's folder's err.txt (a pipe would wait on any process that outlived it)."""
    with open(build.parent / "err.txt", "w") as err:
        run = subprocess.Popen([sys.executable, "-m", "cerise.cli", "characterise", "--cell", "sg13g2_nand2b_2",
                                "--corner", "tt_27", "--build", str(build)], cwd=ROOT, stdout=subprocess.DEVNULL,
                               stderr=err, start_new_session=True)
    until = time.time() + 60
    while not runs_under(build / "runs"):
        assert run.poll() is None and time.time() < until, "no ngspice started"
        time.sleep(0.05)
    return run


def gone(build, seconds=10):
    """Whether every ngspice under build has ended within seconds."""
    until = time.time() + seconds
    while runs_under(build / "runs") and time.time() < until:
        time.sleep(0.05)
    return not runs_under(build / "runs")


def test_a_killed_run_leaves_no_ngspice_and_no_lock(tmp_path):
    """SIGKILL of the command: its ngspice runs die with it, and the next run takes build/run.lock with no cleanup."""
    build = tmp_path / "build"
    run = start(build)
    os.kill(run.pid, signal.SIGKILL)
    run.wait()
    assert gone(build)
    with outputs.Stage(build) as stage:
        assert stage.root.is_dir()


def test_one_ctrl_c_ends_the_run_with_one_line(tmp_path):
    """Ctrl-C (SIGINT to the command's process group, as a terminal sends it): the run ends at once with one line
    and exit code 130, its ngspice runs end, and every output stays as it was."""
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "cerise_tt_27.lib").write_text("kept\n")
    run = start(build)
    os.killpg(run.pid, signal.SIGINT)
    try:
        run.wait(timeout=60)
    finally:
        run.kill()
    err = (tmp_path / "err.txt").read_text()
    assert run.returncode == 130, err
    assert "Traceback" not in err
    assert err.splitlines()[-1] == INTERRUPTED and err.count("interrupted") == 1
    assert gone(build)
    assert (build / "lib" / "cerise_tt_27.lib").read_text() == "kept\n"
    assert not list(tmp_path.glob("build.stage-*"))
