import ast
import concurrent.futures
import concurrent.futures.process
import dataclasses
import functools
import hashlib
import heapq
import itertools
import json
import math
import operator
import os
import re
import shutil
import signal
import socket
import subprocess
import tempfile
import threading
import time
from pathlib import Path

from . import measure

DECKS = Path(__file__).resolve().parent / "decks"
PLACEHOLDER = re.compile(r"\{([A-Z][A-Z0-9_]*)\}")
INCLUDE = re.compile(r"^[ \t]*\.(?:include|inc)[ \t]+(\"[^\"]+\"|'[^']+'|\S+)|^[ \t]*\.lib[ \t]+(\"[^\"]+\"|'[^']+'|\S+)[ \t]+\S+", re.I | re.M)
OSDI = re.compile(r"^\s*osdi\s+(\S+)", re.M)
MEAS = re.compile(r"^\.?meas(?:ure)?\s+tran\s+([A-Za-z_]\w*)\b(.*)$", re.I)
TRAN = re.compile(r"^\.?tran\s+(.*)$", re.I)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
TIME_WORD = re.compile(r"\b(from|to|td|at)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", re.I)
NUMBER = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?", re.I)
SCALE = re.compile(r"(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(\d|\.\d)|(\*\*|[-+*/^()]))")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}
# A window may end past the stop time by this share of it: float rounding, not a lost stretch.
ROUNDING = 1e-9  # share of the stop time
# ngspice prints a window's times to six significant digits.
PRINTED = 1e-5  # share of the time


class RunError(Exception):
    """A run that failed: ngspice exited non-zero, printed an error, or a needed figure is missing."""


class DeckError(Exception):
    """A template that cannot be filled."""


def template(name):
    """The text of a deck template under cerise/spice/decks/."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise DeckError(f"no deck template {name!r} in {DECKS}")
    return path.read_text()


def fill(text, **values):
    """The template with every {UPPER_CASE} placeholder filled. ngspice's own {expressions} are lower case.

    A placeholder without a value, or a value without a placeholder, is an error.
    """
    wanted = set(PLACEHOLDER.findall(text))
    missing, unused = wanted - set(values), set(values) - wanted
    if missing:
        raise DeckError(f"no value for placeholders {sorted(missing)}")
    if unused:
        raise DeckError(f"values for no placeholder: {sorted(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values[match[1]]), text)


def normalise(deck):
    """The deck without comment lines, blank lines and repeated spaces."""
    lines = []
    for line in deck.splitlines():
        if line.lstrip().startswith("*"):
            continue
        line = re.sub(r"\s+", " ", line).strip()
        if line:
            lines.append(line)
    return "\n".join(lines)


def _unquote(word):
    return word.strip("\"'")


def deck_files(deck, search=()):
    """Every file that the deck includes or loads, following includes inside them. Paths are absolute.

    A file that is named and not found is a RunError.
    """
    found = []
    for name in (_unquote(a or b) for a, b in INCLUDE.findall(deck)):
        path = _resolve(name, None, search)
        for item in (path, *_included_by(path, tuple(search))):
            if item not in found:
                found.append(item)
    return found


def _resolve(name, base, search):
    path = Path(name)
    if not path.is_absolute():
        candidates = [(base or Path.cwd()) / name, *(Path(folder) / name for folder in search)]
        path = next((candidate for candidate in candidates if candidate.is_file()), candidates[0])
    path = path.resolve()
    if not path.is_file():
        raise RunError(f"the deck needs {name}, which does not exist")
    return path


def _included_by(path, search, chain=()):
    """The files that a file includes, all the way down; read once for each file's size and time.

    A file that includes itself, directly or through others, is a RunError.
    """
    if path in chain:
        raise RunError(f"{path} includes itself through {' -> '.join(item.name for item in chain)}")
    stat = path.stat()
    return _included_by_stamp(path, stat.st_size, stat.st_mtime_ns, search, chain + (path,))


@functools.lru_cache(maxsize=None)
def _included_by_stamp(path, size, mtime, search, chain):
    if path.suffix == ".osdi":
        return ()
    found = []
    for a, b in INCLUDE.findall(path.read_text(errors="replace")):
        child = _resolve(_unquote(a or b), path.parent, search)
        for item in (child, *_included_by(child, search, chain)):
            if item not in found:
                found.append(item)
    return tuple(found)


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# `ngspice --version` answers at once; this bounds a hung binary.
VERSION_BOUND = 60  # s


def ngspice_version():
    """`ngspice --version` of the binary on PATH, asked of it at each call; no memo of it is trusted."""
    binary = shutil.which("ngspice")
    if not binary:
        raise RunError("ngspice is not on PATH")
    try:
        done = subprocess.run([binary, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=VERSION_BOUND)
    except subprocess.TimeoutExpired:
        raise RunError(f"`ngspice --version` ran past its bound of {VERSION_BOUND} s and was ended") from None
    version = done.stdout.strip()
    if done.returncode != 0 or "ngspice" not in version:
        raise RunError(f"`ngspice --version` failed: {done.stderr.strip() or version}")
    return version


def _write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=path.name + ".", suffix=".tmp", dir=path.parent)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


@dataclasses.dataclass(frozen=True)
class Job:
    """A filled deck, the figures that it must print, and the points that it loops over.

    needs: names that must be printed at every point (or once, for a deck without points).
    points: the labels that the deck prints, in order, as `cerise_point = LABEL`.
    """

    deck: str
    needs: tuple = ()
    points: tuple = ()
    name: str = ""

    @property
    def transients(self):
        """The transients that the deck runs: one a point, or one."""
        return max(1, len(self.points))


# MEASURE WINDOWS
# Past its stop time, ngspice clips a .meas tran window (from, to, td, at), or integrates nothing and
# prints 0, and says nothing. So the pool evaluates each window over the deck's .param values before
# the run and checks the windows that ngspice prints against them after it. A window that it cannot
# evaluate (a function, a name that no .param of the deck gives just once) fails the run.

def _cards(deck):
    """(card, inside .control) for each line of the deck, continuations joined, comments and subcircuits left out."""
    cards, control, depth = [], False, 0
    for raw in deck.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0] + " " + line[1:].strip(), cards[-1][1])
            continue
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth = max(depth - 1, 0)
        elif depth == 0:
            card = line if control else re.sub(r"(^|\s)[$;].*$", "", line).strip()
            if card:
                cards.append((card, control))
    return cards


def _number(text):
    """A SPICE number with its scale (5n, 1.2meg, 3e-9); ValueError for anything else."""
    sign = -1.0 if text.startswith("-") else 1.0
    text = text[1:] if text.startswith(("-", "+")) else text
    match = NUMBER.match(text)
    scale = SCALE.fullmatch(text, match.end()) if match else None
    if not scale:
        raise ValueError(f"{text!r} is not a number")
    return sign * float(match[0]) * SCALES.get((scale[1] or "").lower(), 1.0)


def _evaluate(text, params, chain=()):
    """The value of a number, {expression} or 'expression' of + - * / ** ^ over params; ValueError when it has none."""
    if not text.startswith(("{", "'")):
        return _number(text)

    # Tokens to Python
    body, python, at = text[1:-1], [], 0
    while body[at:].strip():
        match = TOKEN.match(body, at)
        if not match:
            raise ValueError(f"{text!r} is not plain arithmetic")
        name, digit, sign = match.groups()
        if name:
            python.append(name.lower())
            at = match.end()
        elif digit:
            number = NUMBER.match(body, match.start(2))
            scale = SCALE.match(body, number.end())
            python.append(repr(_number(body[number.start():scale.end()])))
            at = scale.end()
        else:
            python.append("**" if sign == "^" else sign)
            at = match.end()

    # Its value, by plain arithmetic only
    try:
        tree = ast.parse(" ".join(python), mode="eval")
    except SyntaxError:
        raise ValueError(f"{text!r} is not plain arithmetic") from None

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) is float:
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.Name):
            if node.id in chain:
                raise ValueError(f".param {node.id} is defined through itself")
            if node.id not in params:
                raise ValueError(f"no .param {node.id} in the deck")
            if params[node.id] is None:
                raise ValueError(f".param {node.id} is given more than once or changed by alterparam")
            return _evaluate(params[node.id], params, chain + (node.id,))
        raise ValueError(f"{text!r} is not plain arithmetic")

    try:
        result = value(tree.body)
    except (ZeroDivisionError, OverflowError):
        raise ValueError(f"{text!r} has no value") from None
    if type(result) is not float or not math.isfinite(result):
        raise ValueError(f"{text!r} has no finite value")
    return result


def _windows(deck, where):
    """{measure: [[(word, s)], ...]} of the deck's .meas tran times, a window for each tran line that prints the
    measure, in order, each within its transient; or RunError naming where. A measure without times maps to
    windows that are [].

    A measure of the netlist is printed after every transient, with the .param values in force for it
    (`alterparam` takes effect at the next `reset`); a measure of the .control block once, on the transient
    run just before it.
    """
    # Params, measures and transients
    base, netlist, steps = {}, {}, []
    for card, in_control in _cards(deck):
        words = card.split()
        if not in_control and words[0].lower() == ".param":
            for name, text in ASSIGNMENT.findall(card[len(words[0]):]):
                base[name.lower()] = None if name.lower() in base else text
        elif in_control and words[0].lower() in ("alterparam", "reset"):
            steps.append((words[0].lower(), ASSIGNMENT.findall(card[len(words[0]):])))
        elif MEAS.match(card) and (words[0].startswith(".") != in_control):
            name, rest = MEAS.match(card).groups()
            times = [(word.lower(), text) for word, text in TIME_WORD.findall(rest)]
            if in_control:
                steps.append(("meas", (name.lower(), times)))
            else:
                netlist[name.lower()] = times
        elif TRAN.match(card) and (words[0].startswith(".") != in_control):
            steps.append(("tran", words[2] if len(words) > 2 else ""))

    def evaluate(what, text, params):
        try:
            return _evaluate(text, params)
        except ValueError as error:
            raise RunError(f"{where}: cannot check {what}: {error}") from None

    # Each window against its transient's stop time
    found = {name: [] for name in netlist}
    params, altered, stop = dict(base), {}, None

    def place(name, times, stop):
        window = [(word, evaluate(f"the window of measure {name}", text, params)) for word, text in times]
        for word, seconds in window:
            if stop is None:
                raise RunError(f"{where}: cannot check the window of measure {name}: no transient runs before it")
            if seconds > stop * (1 + ROUNDING):
                raise RunError(f"{where}: measure {name}: {word}={seconds:.6g} s lies past the transient's stop "
                               f"time {stop:.6g} s")
        found.setdefault(name, []).append(window)

    for kind, value in steps:
        if kind == "alterparam":
            altered.update((name.lower(), text) for name, text in value)
        elif kind == "reset":
            params.update(altered)
            altered = {}
        elif kind == "tran":
            stop = None
            if any(times for times in netlist.values()) or any(step == "meas" for step, _ in steps):
                stop = evaluate("the measure windows: tran stop time", value, params)
            for name, times in netlist.items():
                place(name, times, stop)
        else:
            place(*value, stop)
    if any(times for times in netlist.values()) and not any(kind == "tran" for kind, _ in steps):
        raise RunError(f"{where}: cannot check the measure windows: the deck has no tran")
    return found


def _check_printed(windows, text, deck_path):
    """RunError unless every window that ngspice printed is the one that the deck asks for.

    A measure's windows are taken in the deck's order; the last holds for any later print (a tran inside a
    foreach loop runs more often than the deck writes it).
    """
    try:
        printed = measure.windows(text)
    except measure.MeasureError as error:
        raise RunError(f"{deck_path}: {error}") from None
    seen = {}
    for name, start, end in printed:
        if math.isnan(start) or math.isnan(end):
            raise RunError(f"{deck_path}: measure {name}: ngspice printed the window from={start} to={end}: "
                           "it lies past the transient")
        if name not in windows:
            raise RunError(f"{deck_path}: cannot check the window of measure {name}: the deck has no .meas tran {name}")
        entries = windows[name]
        asked = dict(reversed(entries[min(seen.get(name, 0), len(entries) - 1)]))
        seen[name] = seen.get(name, 0) + 1
        for word, value in (("from", start), ("to", end)):
            if word in asked and not math.isclose(value, asked[word], rel_tol=PRINTED):
                raise RunError(f"{deck_path}: measure {name}: ngspice used {word}={value:.6g} s, "
                               f"the deck asks {word}={asked[word]:.6g} s")


# RUNS

def _check(job, text, returncode, deck_path, windows=None):
    """The figures of a finished run, or RunError naming the deck and the first error.

    windows: the deck's measure windows, as _windows gives them; found again when not given.
    """
    if windows is None:
        windows = _windows(job.deck, deck_path)

    # Errors and windows
    bad = measure.errors(text)
    if returncode != 0 or bad:
        if bad:
            where = measure.point_of(text, bad[0])
            raise RunError(f"{deck_path}: " + (f"at point {where}: " if where else "") + bad[0])
        last = measure.last_point(text)
        raise RunError(f"{deck_path}: ngspice exited with {returncode}" + (f" after point {last}" if last else ""))
    try:
        head, points = measure.parse(text)
    except measure.MeasureError as error:
        raise RunError(f"{deck_path}: {error}") from None
    _check_printed(windows, text, deck_path)

    # Every point and needed figure
    labels = [label for label, _ in points]
    if job.points:
        if labels != [str(label) for label in job.points]:
            raise RunError(f"{deck_path}: points {labels} printed, {list(job.points)} expected")
        for label, figures in points:
            missing = [name for name in job.needs if name not in figures]
            if missing:
                raise RunError(f"{deck_path}: at point {label}, no figure {missing[0]}")
        return {"head": head, "points": [figures for _, figures in points]}
    missing = [name for name in job.needs if name not in head]
    if missing:
        raise RunError(f"{deck_path}: no figure {missing[0]}")
    return {"head": head, "points": []}


def _table(figures):
    return isinstance(figures, dict) and all(
        isinstance(name, str) and type(value) in (int, float) and math.isfinite(value) for name, value in figures.items())


def _valid(job, figures):
    """Whether a cache entry has the shape and the figures that _check gives a fresh run of the job."""
    if not isinstance(figures, dict) or set(figures) != {"head", "points"}:
        return False
    head, points = figures["head"], figures["points"]
    if not _table(head) or not isinstance(points, list) or not all(_table(point) for point in points):
        return False
    if job.points:
        return len(points) == len(job.points) and all(name in point for point in points for name in job.needs)
    return points == [] and all(name in head for name in job.needs)


def _label(job):
    """The job's name, or else its deck's first line."""
    return job.name or next((line.strip() for line in job.deck.splitlines() if line.strip()), "a job with an empty deck")


# A run that prints nothing for this long is hung: it is ended and fails naming its deck. ngspice prints
# after every transient (0.1 to 3 s of a cell here; a transistor-level case runs tens of seconds), so the
# bound is far above its own time, and it never decides a figure: a run past it has none.
STALL = 300  # s
POLL = 1  # s


def wait(process, log, deck_path):
    """The exit code of a run, or RunError once its log has not grown for STALL seconds (the run is ended)."""
    size, moved = -1, time.monotonic()
    while True:
        try:
            return process.wait(timeout=POLL)
        except subprocess.TimeoutExpired:
            pass
        now, grown = time.monotonic(), os.fstat(log.fileno()).st_size
        if grown != size:
            size, moved = grown, now
        elif now - moved > STALL:
            end(process)
            last = measure.last_point(Path(deck_path).with_name("deck.log").read_text(errors="replace"))
            raise RunError(f"{deck_path}: ngspice printed nothing for {STALL} s" + (f" after point {last}" if last else "")
                           + " and was ended; the run has no figures")


def run_job(job, key, spiceinit, run_root, pdk_root, worker=None, started=None):
    """Run one job in its worker's run folder. Returns its figures; raises RunError. Worker side.

    Each worker owns one run folder, <run_root>/<worker>/ (default <host>-<pid>); each job runs in a
    subfolder whose name starts with its cache key, with a copy of the kit's .spiceinit beside the deck.
    started(process) is told of the ngspice process, so that the pool can end it.
    """
    worker = Path(run_root) / (worker or f"{socket.gethostname()}-{os.getpid()}")
    worker.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{key}.", dir=worker))
    deck_path = folder / "deck.sp"
    deck_path.write_text(job.deck)
    windows = _windows(job.deck, deck_path)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    # The kit's PDK whatever the caller's environment, and one thread a run
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1",
               SPICE_USERINIT_DIR=str(folder), HOME=str(folder))
    # ngspice in a session of its own, out of reach of the terminal's Ctrl-C, which the pool handles; it dies
    # with the thread that started it (setpriv's parent-death signal), so no run outlives a killed pool.
    with open(folder / "deck.log", "w") as log:
        try:
            process = subprocess.Popen(["setpriv", "--pdeathsig", "KILL", "ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       start_new_session=True)
        except FileNotFoundError:
            raise RunError(f"{deck_path}: setpriv (util-linux) is not on PATH, so ngspice cannot run") from None
        if started:
            started(process)
        try:
            returncode = wait(process, log, deck_path)
        finally:
            if started:
                started(process, done=True)
    text = (folder / "deck.log").read_text(errors="replace")
    figures = _check(job, text, returncode, deck_path, windows)
    shutil.rmtree(folder, ignore_errors=True)
    return figures


def end(process):
    """Kill a run's process group, unless it has ended, and reap it."""
    if process.poll() is None:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    process.wait()


class Interrupted(RunError):
    """A job that did not run or was ended because the pool was closed first."""


@dataclasses.dataclass
class _Task:
    job: Job
    key: str
    future: concurrent.futures.Future


class Pool:
    """Runs jobs through the cache, longest first, on a fixed number of workers.

    The workers are threads of this process, each starting one ngspice at a time in its own run folder,
    unless workers or CERISE_WORKERS says otherwise, one for each core that the process may use. Jobs wait in
    one queue, the job of the most transients first (the earliest of equals), whichever thread submitted
    them. Any concurrent.futures Executor can be passed in: each worker then hands its job to it.
    started counts ngspice runs started by this pool; transients counts their points.
    """

    def __init__(self, kit, build="build", executor=None, workers=None, cache=True):
        self.kit = kit
        self.build = Path(build).resolve()
        self.cache_dir = self.build / "cache"
        self.run_root = self.build / "runs"
        self.workers = workers or int(os.environ.get("CERISE_WORKERS", 0)) or len(os.sched_getaffinity(0))
        self._executor = executor
        self.use_cache = cache
        self.started = self.transients = self.hits = 0
        self._version = self._osdi = None
        self._digests = {}
        self._lock, self._asking = threading.Lock(), threading.Lock()
        self._ready = threading.Condition(self._lock)
        self._queue, self._order, self._threads, self._running = [], itertools.count(), [], set()
        self._closed = False

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        """End the workers: every job still queued fails, and every ngspice still running is killed."""
        with self._ready:
            self._closed = True
            queued, self._queue = self._queue, []
            running = list(self._running)
            self._ready.notify_all()
        for _, _, task in queued:
            if task.future.set_running_or_notify_cancel():
                task.future.set_exception(Interrupted(f"{_label(task.job)}: the pool was closed before the job ran"))
        for process in running:
            end(process)
        for thread in self._threads:
            if thread is not threading.current_thread():
                thread.join()
        self._threads = []

    def _file_digest(self, path):
        stat = path.stat()
        stamp = (str(path), stat.st_size, stat.st_mtime_ns)
        if stamp not in self._digests:
            self._digests[stamp] = _digest(path)
        return self._digests[stamp]

    def key(self, job):
        """The cache key of a job: sha256 over the normalised deck and everything it reads.

        Besides the deck: the figures and points that the job asks for, every file that the deck includes
        or loads (all the way down), the compiled device models that .spiceinit loads, the .spiceinit, and
        `ngspice --version`, asked once a pool.
        """
        # Asked under a lock of its own, so that a slow answer holds up no worker and no close()
        with self._asking:
            if self._version is None:
                self._version = ngspice_version()
        spiceinit = self.kit.spiceinit
        if self._osdi is None:
            self._osdi = [self.kit.root / "libs.tech" / "ngspice" / "osdi" / Path(_unquote(word)).name
                          for word in OSDI.findall(spiceinit.read_text())]
        files = deck_files(job.deck) + self._osdi
        digest = hashlib.sha256()
        for part in (normalise(job.deck), json.dumps([list(job.needs), [str(p) for p in job.points]]),
                     self._file_digest(spiceinit), self._version):
            digest.update(part.encode())
            digest.update(b"\0")
        for path in sorted(set(files)):
            if not path.is_file():
                raise RunError(f"the deck needs {path}, which does not exist")
            digest.update(f"{path.name}:{self._file_digest(path)}\0".encode())
        return digest.hexdigest()

    def _cached(self, key, job):
        """The stored figures of a job, or None: none stored, or an entry that a fresh run could not have given."""
        path = self.cache_dir / key[:2] / f"{key}.json"
        if not (self.use_cache and path.is_file()):
            return None
        try:
            figures = json.loads(path.read_bytes().decode("utf-8"))
        except ValueError:
            return None
        if not _valid(job, figures):
            return None
        try:
            _windows(job.deck, path)
        except RunError:
            return None
        return figures

    def _store(self, key, figures):
        # Only the calling process writes the cache, to a name of its own, then renames it into place.
        if self.use_cache:
            _write_atomic(self.cache_dir / key[:2] / f"{key}.json", json.dumps(figures))

    # WORKERS

    def _running_process(self, process, done=False):
        with self._lock:
            if done:
                self._running.discard(process)
            elif self._closed:
                end(process)
            else:
                self._running.add(process)

    def _serve(self, number):
        """A worker: the longest job queued, then the next, until the pool is closed."""
        worker = f"{socket.gethostname()}-{os.getpid()}-{number}"
        while True:
            with self._ready:
                while not self._queue and not self._closed:
                    self._ready.wait()
                if self._closed:
                    return
                _, _, task = heapq.heappop(self._queue)
            if not task.future.set_running_or_notify_cancel():
                continue
            try:
                if self._executor is None:
                    figures = run_job(task.job, task.key, self.kit.spiceinit, self.run_root, self.kit.root.parent,
                                      worker, self._running_process)
                else:
                    figures = self._executor.submit(run_job, task.job, task.key, self.kit.spiceinit, self.run_root,
                                                    self.kit.root.parent).result()
            except concurrent.futures.process.BrokenProcessPool:
                task.future.set_exception(RunError(f"{_label(task.job)}: the worker process died before the job "
                                                   f"finished (killed or crashed)"))
                continue
            except BaseException as error:
                task.future.set_exception(error)
                continue
            # Stored as it ends, so that a run cut short keeps what finished; a store that fails fails the job,
            # and the worker goes on.
            try:
                self._store(task.key, figures)
            except OSError as error:
                task.future.set_exception(RunError(f"{_label(task.job)}: its figures cannot be stored in "
                                                   f"{self.cache_dir}: {error.strerror}"))
                continue
            task.future.set_result(figures)

    def _start_workers(self):
        # Called with the lock held
        while len(self._threads) < self.workers:
            thread = threading.Thread(target=self._serve, args=(len(self._threads),), daemon=True,
                                      name=f"cerise-worker-{len(self._threads)}")
            thread.start()
            self._threads.append(thread)

    # RUNS

    def submit(self, jobs):
        """Queue the jobs and return wait(): the figures of each job, in order, once all have run.

        wait() raises the first failure of the call (RunError) after every job of the call has ended; nothing
        is cached for a failed run. It may be called again and gives the same figures. wait.transients counts
        the transients that the call queued, cache hits left out.
        """
        jobs = list(jobs)
        keys = [self.key(job) for job in jobs]
        results, futures, named = {}, {}, {}
        for job, key in zip(jobs, keys):
            if key in results or key in futures:
                continue
            cached = self._cached(key, job)
            if cached is not None:
                results[key] = cached
                with self._lock:
                    self.hits += 1
                continue
            futures[key], named[key] = concurrent.futures.Future(), job
        with self._ready:
            if self._closed and futures:
                raise Interrupted(f"{_label(next(iter(named.values())))}: the pool is closed")
            for key, future in futures.items():
                job = named[key]
                heapq.heappush(self._queue, (-job.transients, next(self._order), _Task(job, key, future)))
                self.started += 1
                self.transients += job.transients
            self._start_workers()
            self._ready.notify_all()
        done = {}

        def wait():
            if not done:
                concurrent.futures.wait(futures.values())
                failed = [(named[key], future.exception()) for key, future in futures.items() if future.exception()]
                for key, future in futures.items():
                    if future.exception() is None:
                        results[key] = future.result()
                done["failed"] = failed
            if done["failed"]:
                job, error = done["failed"][0]
                others = len(done["failed"]) - 1
                if others and isinstance(error, RunError):
                    raise type(error)(f"{error}; {others} other jobs of the call failed too") from None
                raise error
            return [results[key] for key in keys]
        wait.transients = sum(job.transients for job in named.values())
        return wait

    def run(self, jobs):
        """The figures of each job, in order. A failed run raises RunError once the call's other jobs have ended;
        nothing is cached for it."""
        return self.submit(jobs)()
