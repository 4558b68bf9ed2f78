import os
import shutil
import signal
import subprocess
import tempfile

# Each bound is far above the tool's own time on the project's inputs (OpenSTA and Yosys take seconds); a run
# past it is ended with its process group and fails naming its command, and never decides a figure.
BOUNDS = {"sta": 600, "yosys": 600}  # s


class ToolError(Exception):
    """An external tool that is missing, or that ran past its bound."""


def environment(folder):
    """The environment of a tool's run: TERM=dumb and TMPDIR a short folder of its own.

    Yosys's ABC hangs, waiting on Yosys's pipe, where TERM is unset or dumb and TMPDIR is 36 characters
    or longer (measured with Yosys 0.69: 35 ran in 1 s, 36 never ended); a short TMPDIR runs with either.
    """
    return dict(os.environ, TERM="dumb", TMPDIR=str(folder))


def run(argv, cwd=None, bound=None, input=None):
    """A finished run of an external tool (CompletedProcess, text), or ToolError.

    bound (s) defaults to the tool's entry of BOUNDS. The tool runs in a session of its own, so that its
    children (yosys-abc) end with it.
    """
    tool = os.path.basename(argv[0])
    for needed in (argv[0], "setpriv"):
        if shutil.which(needed) is None:
            raise ToolError(f"{os.path.basename(needed)} is not on PATH")
    limit = BOUNDS[tool] if bound is None else bound
    with tempfile.TemporaryDirectory(prefix="cerise-", dir="/tmp") as scratch:
        # In a session of its own, dying with the thread that started it (setpriv's parent-death signal)
        process = subprocess.Popen(["setpriv", "--pdeathsig", "KILL", *argv], cwd=cwd, env=environment(scratch),
                                   stdin=subprocess.PIPE if input is not None else subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
        try:
            stdout, stderr = process.communicate(input, timeout=limit)
        except subprocess.TimeoutExpired:
            end(process)
            raise ToolError(f"`{' '.join(str(word) for word in argv)}` ran past its bound of {limit:g} s and was "
                            f"ended") from None
        except BaseException:
            end(process)
            raise
    return subprocess.CompletedProcess(argv, process.returncode, stdout, stderr)


def end(process):
    """Kill a tool's process group and reap it."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.communicate()
