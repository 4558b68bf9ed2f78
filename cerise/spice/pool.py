"""Deck templates, the job pool and its cache.

A job is a filled deck. The pool runs jobs on a concurrent.futures executor: a local
process pool by default, with as many workers as cores; any Executor can be passed in.
Each worker process owns one run folder, build/runs/<host>-<pid>/; each job runs in a
subfolder of it whose name starts with the job's cache key, with a copy of the kit's
.spiceinit beside the deck. ngspice runs with PDK=ihp-sg13g2 whatever the caller's
environment, one thread a run. A job returns its figures through its future.

The cache key is sha256 over the normalised deck, the content of every file that the
deck includes or loads (the model library and what it includes, the cell netlist, the
compiled device models that .spiceinit loads), the .spiceinit, and `ngspice --version`.
Only the calling process writes the cache, to a unique temporary name and then
os.replace. A failed run is never cached; it raises with the deck's path and the log's
first error.
"""

import concurrent.futures
import dataclasses
import functools
import hashlib
import json
import os
import re
import shutil
import socket
import subprocess
import tempfile
from pathlib import Path

from . import measure

DECKS = Path(__file__).resolve().parent / "decks"
PLACEHOLDER = re.compile(r"\{([A-Z][A-Z0-9_]*)\}")
INCLUDE = re.compile(r"^[ \t]*\.(?:include|inc)[ \t]+(\"[^\"]+\"|'[^']+'|\S+)|^[ \t]*\.lib[ \t]+(\"[^\"]+\"|'[^']+'|\S+)[ \t]+\S+", re.I | re.M)
OSDI = re.compile(r"^\s*osdi\s+(\S+)", re.M)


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


def ngspice_version(cache_dir):
    """`ngspice --version`, read once for each binary; later calls start no ngspice."""
    binary = shutil.which("ngspice")
    if not binary:
        raise RunError("ngspice is not on PATH")
    stat = os.stat(binary)
    memo = Path(cache_dir) / "ngspice-version.json"
    stamp = [str(Path(binary).resolve()), stat.st_size, stat.st_mtime_ns]
    if memo.is_file():
        saved = json.loads(memo.read_text())
        if saved.get("stamp") == stamp:
            return saved["version"]
    done = subprocess.run([binary, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    version = done.stdout.strip()
    if done.returncode != 0 or "ngspice" not in version:
        raise RunError(f"`ngspice --version` failed: {done.stderr.strip() or version}")
    _write_atomic(memo, json.dumps({"stamp": stamp, "version": version}))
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


def _check(job, text, returncode, deck_path):
    """The figures of a finished run, or RunError naming the deck and the first error."""
    bad = measure.errors(text)
    if returncode != 0 or bad:
        first = bad[0] if bad else f"ngspice exited with {returncode}"
        raise RunError(f"{deck_path}: {first}")
    try:
        head, points = measure.parse(text)
    except measure.MeasureError as error:
        raise RunError(f"{deck_path}: {error}") from None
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


def run_job(job, key, spiceinit, run_root, pdk_root):
    """Run one job in this worker's run folder. Returns its figures; raises RunError. Worker side."""
    worker = Path(run_root) / f"{socket.gethostname()}-{os.getpid()}"
    worker.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{key}.", dir=worker))
    deck_path = folder / "deck.sp"
    deck_path.write_text(job.deck)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1",
               SPICE_USERINIT_DIR=str(folder), HOME=str(folder))
    with open(folder / "deck.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = (folder / "deck.log").read_text(errors="replace")
    figures = _check(job, text, done.returncode, deck_path)
    shutil.rmtree(folder, ignore_errors=True)
    return figures


class Pool:
    """Runs jobs through the cache and an executor.

    started counts ngspice runs started by this pool; transients counts their points.
    """

    def __init__(self, kit, build="build", executor=None, workers=None, cache=True):
        self.kit = kit
        self.build = Path(build).resolve()
        self.cache_dir = self.build / "cache"
        self.run_root = self.build / "runs"
        self.workers = workers or int(os.environ.get("CERISE_WORKERS", 0)) or len(os.sched_getaffinity(0))
        self._executor, self._own = executor, executor is None
        self.use_cache = cache
        self.started = self.transients = self.hits = 0
        self._version = self._osdi = None
        self._digests = {}

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        if self._own and self._executor is not None:
            self._executor.shutdown(cancel_futures=True)
            self._executor = None

    @property
    def executor(self):
        if self._executor is None:
            self._executor = concurrent.futures.ProcessPoolExecutor(max_workers=self.workers)
        return self._executor

    def _file_digest(self, path):
        stat = path.stat()
        stamp = (str(path), stat.st_size, stat.st_mtime_ns)
        if stamp not in self._digests:
            self._digests[stamp] = _digest(path)
        return self._digests[stamp]

    def key(self, job):
        """The cache key of a job: sha256 over the normalised deck and everything it reads."""
        if self._version is None:
            self._version = ngspice_version(self.cache_dir)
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

    def _cached(self, key):
        path = self.cache_dir / key[:2] / f"{key}.json"
        if self.use_cache and path.is_file():
            try:
                return json.loads(path.read_text())
            except json.JSONDecodeError:
                return None
        return None

    def _store(self, key, figures):
        if self.use_cache:
            _write_atomic(self.cache_dir / key[:2] / f"{key}.json", json.dumps(figures))

    def run(self, jobs):
        """The figures of each job, in order. The first failed run raises RunError; nothing is cached for it."""
        jobs = list(jobs)
        keys = [self.key(job) for job in jobs]
        results, futures = {}, {}
        for job, key in zip(jobs, keys):
            if key in results or key in futures:
                continue
            cached = self._cached(key)
            if cached is not None:
                results[key] = cached
                self.hits += 1
                continue
            futures[key] = self.executor.submit(run_job, job, key, self.kit.spiceinit, self.run_root, self.kit.root.parent)
            self.started += 1
            self.transients += max(1, len(job.points))
        keyed = {future: key for key, future in futures.items()}
        try:
            for future in concurrent.futures.as_completed(keyed):
                results[keyed[future]] = future.result()
                self._store(keyed[future], results[keyed[future]])
        except BaseException:
            for future in keyed:
                future.cancel()
            raise
        return [results[key] for key in keys]
