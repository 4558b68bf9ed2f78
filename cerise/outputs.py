import dataclasses
import fcntl
import hashlib
import json
import math
import os
import shutil
import time
from pathlib import Path

import numpy as np

from . import characterise

# The folders under build/ that a run writes; a run swaps them in together.
FOLDERS = ("lib", "drivers", "samples", "reduced", "results")
SWAPPING = "swapping"
LOCK = "run.lock"
TRIAL = ".trial"


class OutputError(Exception):
    """Outputs that cannot be staged, merged or swapped in."""


# STAGING

class Stage:
    """One run's outputs, written beside build/ and swapped in together at the end.

    The run holds build/run.lock from before the copy until after the swap, so a second run
    cannot copy outputs that the first is about to replace. The stage starts as a copy of
    build/'s output folders, so that a run limited to some cells or corners keeps the rest.
    commit() swaps every folder in; a run that leaves without commit() leaves build/ as it was.
    finished: the stages of stopped runs whose swap this one finished.
    """

    def __init__(self, build):
        self.build = Path(build).resolve()
        self.root = self.build.parent / f"{self.build.name}.stage-{os.getpid()}"
        self.new, self.old = self.root / "new", self.root / "old"
        self._lock = None
        self.finished = []
        self.committed = False

    def __enter__(self):
        # Lock, or fail at once
        try:
            self.build.mkdir(parents=True, exist_ok=True)
            self._lock = open(self.build / LOCK, "a+")
        except OSError as error:
            path, cause = _failure(error, self.build)
            raise OutputError(f"{path}: cannot be written: {cause}; no output in {self.build} was replaced") from None
        try:
            fcntl.flock(self._lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            self._lock.seek(0)
            holder = self._lock.read().strip() or "another process"
            self._lock.close()
            raise OutputError(f"{self.build / LOCK}: another run ({holder}) is writing {self.build}; "
                              f"wait for it to end") from None
        self._lock.seek(0)
        self._lock.truncate()
        self._lock.write(f"pid {os.getpid()}\n")
        self._lock.flush()

        # Stage as a copy of build/
        try:
            self.finished = recover(self.build, locked=True)
            try:
                self._trial()
                self.new.mkdir(parents=True)
                for name in FOLDERS:
                    if (self.build / name).is_dir():
                        shutil.copytree(self.build / name, self.new / name, symlinks=True)
            except OSError as error:
                path, cause = _failure(error, self.root)
                raise OutputError(f"{path}: cannot be written: {cause}; no output in {self.build} was replaced") from None
        except BaseException:
            self.__exit__(None, None, None)
            raise
        return self

    def _trial(self):
        """Write and remove a file in build/ and in each of its output folders.

        The swap moves these folders, which needs each to be writable. A folder that is not (read-only,
        or immutable under chattr, which root's permission checks do not see) fails the run here, before
        its ngspice runs, and not at the swap.
        """
        for folder in [self.build] + [self.build / name for name in FOLDERS if (self.build / name).is_dir()]:
            try:
                (folder / TRIAL).write_text("")
                (folder / TRIAL).unlink()
            except OSError as error:
                raise OutputError(f"{folder}: cannot be written: {error.strerror}; no output in {self.build} was "
                                  f"replaced") from None

    def __exit__(self, kind, error, trace):
        try:
            if self.root.exists() and not (self.root / SWAPPING).exists():
                try:
                    _remove(self.root)
                except OSError as failure:
                    # An error on its way out is the one to report; the next run meets the stage again.
                    if kind is None:
                        path, cause = _failure(failure, self.root)
                        done = (f"every output was swapped into {self.build}" if self.committed
                                else f"no output in {self.build} was replaced")
                        raise OutputError(f"{path}: cannot be removed: {cause}; {done}; remove {self.root} "
                                          f"by hand") from None
        finally:
            if self._lock:
                self._lock.close()
                self._lock = None

    def path(self, *parts):
        return self.new.joinpath(*parts)

    def commit(self, files=()):
        """Swap every staged folder into build/, then each (path, text) of files.

        Each file's new text is written beside it first, so that a file that cannot be written
        stops the run before anything is swapped in. A move that fails undoes the moves before it.
        """
        plan = {"folders": [name for name in FOLDERS if (self.new / name).is_dir()], "files": []}
        for path, text in files:
            path = Path(path).resolve()
            staged = path.with_name(f".{path.name}.staged")
            try:
                staged.write_text(text)
            except OSError as error:
                raise OutputError(f"{path}: cannot be written: {error.strerror}") from None
            plan["files"].append([str(staged), str(path)])
        self.old.mkdir()
        try:
            _write(self.root / SWAPPING, json.dumps(plan))
            _moves(self.build, self.root, plan)
        except BaseException as error:
            # A swap that this run cannot finish, or that Ctrl-C cuts short, is undone; an undo that
            # fails too leaves the plan for the next run to finish.
            _undo(self.build, self.root, plan)
            (self.root / SWAPPING).unlink(missing_ok=True)
            if not isinstance(error, OSError):
                raise
            path, cause = _failure(error, self.build)
            raise OutputError(f"{path}: cannot be moved: {cause}; the swap was undone and no output in "
                              f"{self.build} was replaced") from None
        self.committed = True
        (self.root / SWAPPING).unlink()


def _failure(error, fallback):
    """(path, cause) of an OSError, or of the first file that a copy could not make."""
    if isinstance(error, shutil.Error) and error.args and isinstance(error.args[0], list) and error.args[0]:
        source, _, cause = error.args[0][0]
        return source, cause
    return error.filename or fallback, error.strerror or str(error)


def _remove(folder):
    """shutil.rmtree, whose error names the whole path of what could not be removed."""
    def failed(call, path, information):
        error = information[1]
        raise OSError(error.errno, error.strerror, path) from None
    shutil.rmtree(folder, onerror=failed)


def _moves(build, root, plan):
    """Move each staged folder and file into place. Safe to repeat after an interruption."""
    for name in plan["folders"]:
        staged, target, aside = root / "new" / name, build / name, root / "old" / name
        if staged.is_dir():
            if target.exists():
                target.rename(aside)
            staged.rename(target)
    for count, (staged, target) in enumerate(plan["files"]):
        if Path(staged).is_file():
            # The old text is kept beside the stage, so that an undo can put it back
            if Path(target).is_file() and not (root / "old" / f"file-{count}").exists():
                shutil.copyfile(target, root / "old" / f"file-{count}")
            os.replace(staged, target)


def _undo(build, root, plan):
    """Move each folder that the swap moved back to where it was, put back each file that it replaced, and drop
    the staged files."""
    try:
        for name in reversed(plan["folders"]):
            staged, target, aside = root / "new" / name, build / name, root / "old" / name
            if not staged.exists() and target.exists():
                target.rename(staged)
            if aside.exists() and not target.exists():
                aside.rename(target)
        for count, (staged, target) in enumerate(plan["files"]):
            kept = root / "old" / f"file-{count}"
            if not Path(staged).exists() and kept.is_file():
                os.replace(kept, target)
            Path(staged).unlink(missing_ok=True)
    except OSError as error:
        path, cause = _failure(error, build)
        raise OutputError(f"{path}: the swap into {build} stopped halfway and cannot be undone: {cause}; "
                          f"the next run finishes it from {root}") from None


def _finish(build, root, plan):
    """The swap of a stopped run, finished."""
    try:
        _moves(build, root, plan)
    except OSError as error:
        path, cause = _failure(error, build)
        raise OutputError(f"{path}: the swap into {build} stopped: {cause}; "
                          f"the next run finishes it from {root}") from None


def recover(build, locked=False):
    """Finish the swap of a run that stopped halfway through it, and drop the stages of runs that are gone.
    Returns the stages whose swap it finished.

    Only the holder of build/run.lock may call it: every other stage is then a dead run's.
    """
    if not locked:
        raise OutputError(f"{build}: only a run that holds {LOCK} may recover stages")
    build = Path(build).resolve()
    finished = []
    for root in sorted(build.parent.glob(f"{build.name}.stage-*")):
        marker = root / SWAPPING
        if marker.is_file():
            try:
                plan = json.loads(marker.read_text())
                if not (isinstance(plan, dict) and isinstance(plan.get("folders"), list)
                        and isinstance(plan.get("files"), list)):
                    raise ValueError("it is not a swap plan")
            except (OSError, ValueError) as error:
                raise OutputError(f"{marker}: a swap stopped halfway and its plan cannot be read ({error}); "
                                  f"move the folders of {root / 'new'} into {build} by hand") from None
            _finish(build, root, plan)
            finished.append(root)
        try:
            _remove(root)
        except OSError as error:
            path, cause = _failure(error, root)
            raise OutputError(f"{path}: the stage of a stopped run cannot be removed: {cause}; remove {root} "
                              f"by hand") from None
    return finished


def folders_seen(build):
    """{folder: inode or None} of build/'s output folders: a swap puts a new folder in each place."""
    found = {}
    for name in FOLDERS:
        try:
            found[name] = (Path(build) / name).stat().st_ino
        except FileNotFoundError:
            found[name] = None
    return found


def unswapped(build, seen):
    """OutputError unless build/'s output folders are those of folders_seen's reading: a command that read build/
    while a run swapped its outputs in read two runs' outputs."""
    moved = [name for name, inode in folders_seen(build).items() if inode != seen[name]]
    if moved:
        raise OutputError(f"{Path(build).resolve()}: a run swapped {', '.join(moved)} in while this command read it, "
                          f"so its figures may mix two runs' outputs; run it again")


def settle(build, wait=10.0):
    """Finish a swap into build/ that a stopped run left halfway, before a command reads build/.
    Returns the stages whose swap it finished.

    Without a swap plan beside build/ it takes no lock and writes nothing. With one, it takes build/run.lock
    as a run does, and finishes the swap as the next run would. A run that holds the lock with its plan
    written is swapping now: it is waited for up to wait seconds, and then the command is refused.
    """
    build = Path(build).resolve()
    deadline = time.monotonic() + wait
    while plans := sorted(build.parent.glob(f"{build.name}.stage-*/{SWAPPING}")):
        try:
            lock = open(build / LOCK, "a+")
        except OSError as error:
            raise OutputError(f"{plans[0]}: a swap into {build} stopped halfway, and {build / LOCK} cannot be "
                              f"opened to finish it: {error.strerror}") from None
        with lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                lock.seek(0)
                holder = lock.read().strip() or "another process"
            else:
                lock.seek(0)
                lock.truncate()
                lock.write(f"pid {os.getpid()}\n")
                lock.flush()
                return recover(build, locked=True)
        if time.monotonic() > deadline:
            raise OutputError(f"{plans[0]}: a swap into {build} is under way, by the run that holds {build / LOCK} "
                              f"({holder}); try again when it ends")
        time.sleep(0.1)
    return []


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


# WHAT MADE A RESULT

SOURCES = ("characterise.py", "logic.py", "kit.py", "units.py", "cells.toml", "spice/measure.py", "spice/pool.py")
# The decks that characterise fills; the proofs' decks (net, reduced) make no stored result.
DECKS = ("delay_slew.sp", "disable.sp", "enable.sp", "pin_cap.sp", "timing_cap.sp")


def made_by(kit, version):
    """sha256 over the characterisation's sources and decks, the kit's models and cells, and ngspice's version.

    A stored result made by other sources is not merged into a library.
    """
    here = Path(characterise.__file__).resolve().parent
    digest = hashlib.sha256(version.encode())
    paths = [here / name for name in SOURCES] + [here / "spice" / "decks" / name for name in DECKS]
    paths += [kit.mos_lib, kit.cell_spice, kit.spiceinit, *kit.osdi]
    for path in paths:
        digest.update(f"{path.name}\0".encode())
        digest.update(hashlib.sha256(Path(path).read_bytes()).digest())
    return digest.hexdigest()


# CELL RESULTS

def save_result(folder, corner, result, source):
    """results/<corner>/<cell>.json: a characterised cell, exact to the last bit (json writes repr)."""
    data = {"cell": result.cell.name, "corner": corner, "made_by": source,
            "slews": list(result.slews), "loads": list(result.loads),
            "groups": [{"related": group.related, "sense": group.sense, "when": group.when, "timing_type": group.timing_type,
                        "delay": {edge: np.asarray(table).tolist() for edge, table in group.delay.items()},
                        "transition": {edge: np.asarray(table).tolist() for edge, table in group.transition.items()}}
                       for group in result.groups],
            "caps": result.caps, "timing_caps": result.timing_caps, "notes": result.notes,
            "left_out": [list(item) for item in result.left_out]}
    _write(Path(folder) / corner / f"{result.cell.name}.json", json.dumps(data))


def save_left_out(folder, corner, cell_name, error, source):
    """results/<corner>/<cell>.json of a cell left out of the corner's library, with its measured error."""
    _write(Path(folder) / corner / f"{cell_name}.json",
           json.dumps({"cell": cell_name, "corner": corner, "made_by": source, "left_out_cell": error}))


@dataclasses.dataclass
class LeftOut:
    """A cell that a run left out of a corner's library, with its measured error."""

    cell: str
    corner: str
    error: str


def load(folder, corner, cell, source=None):
    """The stored CellResult or LeftOut of a cell (a logic.Cell) at a corner, or None if none is stored.

    A result made by other sources than source (when given), or one that does not fit the cell, is an OutputError.
    """
    path = Path(folder) / corner / f"{cell.name}.json"
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        if not isinstance(data, dict) or data.get("cell") != cell.name or data.get("corner") != corner:
            raise ValueError(f"it is not the result of {cell.name} at {corner}")
        if source is not None and data.get("made_by") != source:
            raise OutputError(f"{path}: made by other sources, kit or ngspice than this run; characterise "
                              f"{cell.name} too") from None
        if "left_out_cell" in data:
            if not isinstance(data["left_out_cell"], str) or not data["left_out_cell"]:
                raise ValueError("a left-out cell needs its measured error")
            return LeftOut(cell.name, corner, data["left_out_cell"])
        return _result(cell, data)
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise OutputError(f"{path}: cannot be read: {error}") from None


def _axis(values, name):
    if (not isinstance(values, list) or len(values) < 2 or not all(_number(value) and value > 0 for value in values)
            or any(b <= a for a, b in zip(values, values[1:]))):
        raise ValueError(f"{name} is not a rising list of positive numbers")
    return tuple(values)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _result(cell, data):
    """A CellResult from stored data, checked against the cell's arcs and pins."""
    # Grid and left-out arcs
    slews, loads = _axis(data["slews"], "slews"), _axis(data["loads"], "loads")
    senses = set(dict.fromkeys((arc.pin, arc.sense) for arc in cell.arcs()))
    kinds = {(arc.pin, arc.kind): arc.sense for arc in cell.three_state_arcs()}
    left_out = [tuple(item) for item in data["left_out"]]
    for item in left_out:
        if len(item) != 3 or (item[:2] not in senses and item[:2] not in kinds) or not isinstance(item[2], str) or not item[2]:
            raise ValueError(f"left-out arc {list(item)} is not an arc of the cell with its measured error")

    # Timing groups
    groups = []
    for group in data["groups"]:
        # Every arc, default, when or three-state, holds both output edges.
        edges = set(group["delay"])
        if edges != {"rise", "fall"} or set(group["transition"]) != {"rise", "fall"}:
            raise ValueError(f"{group['related']} {group['sense']} {group['when']!r} has delay edges {sorted(edges)} "
                             f"and transition edges {sorted(group['transition'])}")
        groups.append(characterise.TimingGroup(
            group["related"], group["sense"], group["when"],
            {edge: np.array(table, float) for edge, table in group["delay"].items()},
            {edge: np.array(table, float) for edge, table in group["transition"].items()}, group["timing_type"]))

    # Arcs of the cell, tables of the grid
    shape = (len(slews), len(loads))
    for group in groups:
        if group.timing_type == "combinational":
            if (group.related, group.sense) not in senses:
                raise ValueError(f"{group.related} {group.sense} is not an arc of the cell")
        elif kinds.get((group.related, group.timing_type)) != group.sense or group.when:
            raise ValueError(f"{group.related} {group.sense} {group.timing_type} is not an arc of the cell")
        for table in (*group.delay.values(), *group.transition.values()):
            if table.shape != shape or not np.isfinite(table).all():
                raise ValueError(f"a table of {group.related} is not {shape[0]} x {shape[1]} finite numbers")

    # A default arc for each arc not left out
    defaults = [(group.related, group.sense) for group in groups if not group.when and group.timing_type == "combinational"]
    defaults += [(group.related, group.timing_type) for group in groups if group.timing_type != "combinational"]
    wanted = (senses | set(kinds)) - {item[:2] for item in left_out}
    if sorted(defaults) != sorted(wanted):
        raise ValueError(f"its default arcs are {sorted(defaults)}, not the cell's {sorted(wanted)}")

    # Pin capacitances and notes
    caps = data["caps"]
    if set(caps) != set(cell.pins):
        raise ValueError(f"its pin capacitances are of {sorted(caps)}, not of {sorted(cell.pins)}")
    for pin, values in caps.items():
        if set(values) != {"capacitance", "rise_capacitance", "fall_capacitance"} or not all(
                _number(value) and value > 0 for value in values.values()):
            raise ValueError(f"pin {pin} needs three positive capacitances")
    timing = data["timing_caps"]
    if not isinstance(timing, dict) or set(timing) != set(cell.pins):
        raise ValueError(f"its timing capacitances are not of the pins {sorted(cell.pins)}")
    for pin, values in timing.items():
        if not isinstance(values, dict) or set(values) != {"slews", "rise", "fall"}:
            raise ValueError(f"pin {pin}'s timing capacitances need slews, rise and fall")
        axis = _axis(values["slews"], f"pin {pin}'s timing slews")
        if not all(isinstance(values[edge], list) and len(values[edge]) == len(axis)
                   and all(_number(value) and value > 0 for value in values[edge]) for edge in ("rise", "fall")):
            raise ValueError(f"pin {pin} needs a positive timing capacitance at each of its {len(axis)} slews, each edge")
    if not isinstance(data["notes"], list) or not all(isinstance(note, str) for note in data["notes"]):
        raise ValueError("its notes are not a list of text")
    return characterise.CellResult(cell, slews, loads, groups, caps, data["notes"], left_out, timing)
