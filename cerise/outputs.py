import dataclasses
import fcntl
import hashlib
import json
import math
import os
import shutil
from pathlib import Path

import numpy as np

from . import characterise

# The folders under build/ that a run writes; a run swaps them in together.
FOLDERS = ("lib", "drivers", "samples", "reduced", "results")
SWAPPING = "swapping"
LOCK = "run.lock"


class OutputError(Exception):
    """Outputs that cannot be staged, merged or swapped in."""


# STAGING

class Stage:
    """One run's outputs, written beside build/ and swapped in together at the end.

    The run holds build/run.lock from before the copy until after the swap, so a second run
    cannot copy outputs that the first is about to replace. The stage starts as a copy of
    build/'s output folders, so that a run limited to some cells or corners keeps the rest.
    commit() swaps every folder in; a run that leaves without commit() leaves build/ as it was.
    """

    def __init__(self, build):
        self.build = Path(build).resolve()
        self.root = self.build.parent / f"{self.build.name}.stage-{os.getpid()}"
        self.new, self.old = self.root / "new", self.root / "old"
        self._lock = None

    def __enter__(self):
        # Lock, or fail at once
        self.build.mkdir(parents=True, exist_ok=True)
        self._lock = open(self.build / LOCK, "a+")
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
            recover(self.build, locked=True)
            self.new.mkdir(parents=True)
            for name in FOLDERS:
                if (self.build / name).is_dir():
                    shutil.copytree(self.build / name, self.new / name, symlinks=True)
        except BaseException:
            self.__exit__(None, None, None)
            raise
        return self

    def __exit__(self, kind, error, trace):
        try:
            if self.root.exists() and not (self.root / SWAPPING).exists():
                shutil.rmtree(self.root)
        finally:
            if self._lock:
                self._lock.close()
                self._lock = None

    def path(self, *parts):
        return self.new.joinpath(*parts)

    def commit(self, files=()):
        """Swap every staged folder into build/, then each (path, text) of files.

        Each file's new text is written beside it first, so that a file that cannot be written
        stops the run before anything is swapped in.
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
        _write(self.root / SWAPPING, json.dumps(plan))
        _finish(self.build, self.root, plan)
        shutil.rmtree(self.root)


def _finish(build, root, plan):
    """Move each staged folder and file into place. Safe to repeat after an interruption."""
    try:
        for name in plan["folders"]:
            staged, target, aside = root / "new" / name, build / name, root / "old" / name
            if staged.is_dir():
                if target.exists():
                    target.rename(aside)
                staged.rename(target)
        for staged, target in plan["files"]:
            if Path(staged).is_file():
                os.replace(staged, target)
    except OSError as error:
        raise OutputError(f"{error.filename}: the swap into {build} stopped: {error.strerror}; "
                          f"the next run finishes it from {root}") from None


def recover(build, locked=False):
    """Finish the swap of a run that stopped halfway through it, and drop the stages of runs that are gone.

    Only the holder of build/run.lock may call it: every other stage is then a dead run's.
    """
    if not locked:
        raise OutputError(f"{build}: only a run that holds {LOCK} may recover stages")
    build = Path(build).resolve()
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
        shutil.rmtree(root)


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
