import dataclasses
import json
import os
import shutil
from pathlib import Path

import numpy as np

from . import characterise

# The folders under build/ that a run writes; a run swaps them in together.
FOLDERS = ("lib", "drivers", "samples", "reduced", "results")
SWAPPING = "swapping"


class OutputError(Exception):
    """Outputs that cannot be staged, merged or swapped in."""


# STAGING

class Stage:
    """One run's outputs, written beside build/ and swapped in together at the end.

    The stage starts as a copy of build/'s output folders, so that a run limited to some
    cells or corners keeps the rest. commit() swaps every folder in; a run that leaves
    without commit() leaves build/ as it was.
    """

    def __init__(self, build):
        self.build = Path(build).resolve()
        self.root = self.build.parent / f"{self.build.name}.stage-{os.getpid()}"
        self.new, self.old = self.root / "new", self.root / "old"

    def __enter__(self):
        recover(self.build)
        if self.root.exists():
            shutil.rmtree(self.root)
        self.new.mkdir(parents=True)
        for name in FOLDERS:
            if (self.build / name).is_dir():
                shutil.copytree(self.build / name, self.new / name, symlinks=True)
        return self

    def __exit__(self, kind, error, trace):
        if self.root.exists() and not (self.root / SWAPPING).exists():
            shutil.rmtree(self.root)

    def path(self, *parts):
        return self.new.joinpath(*parts)

    def commit(self, files=()):
        """Swap every staged folder into build/, then write each (path, text) of files in place."""
        self.build.mkdir(parents=True, exist_ok=True)
        self.old.mkdir()
        plan = {"folders": [name for name in FOLDERS if (self.new / name).is_dir()],
                "files": [[str(Path(path).resolve()), text] for path, text in files]}
        _write(self.root / SWAPPING, json.dumps(plan))
        _finish(self.build, self.root, plan)
        shutil.rmtree(self.root)


def _finish(build, root, plan):
    """Move each staged folder and file into place. Safe to repeat after an interruption."""
    for name in plan["folders"]:
        staged, target, aside = root / "new" / name, build / name, root / "old" / name
        if staged.is_dir():
            if target.exists():
                target.rename(aside)
            staged.rename(target)
    for path, text in plan["files"]:
        _write(path, text)


def recover(build):
    """Finish the swap of a run that stopped halfway through it, and drop stages of runs that are gone."""
    build = Path(build).resolve()
    for root in sorted(build.parent.glob(f"{build.name}.stage-*")):
        try:
            pid = int(root.name.rsplit("-", 1)[1])
        except ValueError:
            continue
        if pid != os.getpid() and _alive(pid):
            continue
        marker = root / SWAPPING
        if marker.is_file():
            try:
                plan = json.loads(marker.read_text())
            except (OSError, ValueError) as error:
                raise OutputError(f"{marker}: a swap stopped halfway and its plan cannot be read ({error}); "
                                  f"move the folders of {root / 'new'} into {build} by hand") from None
            _finish(build, root, plan)
        shutil.rmtree(root)


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


# CELL RESULTS

def save_result(folder, corner, result):
    """results/<corner>/<cell>.json: a characterised cell, exact to the last bit (json writes repr)."""
    data = {"cell": result.cell.name, "corner": corner, "slews": list(result.slews), "loads": list(result.loads),
            "groups": [{"related": group.related, "sense": group.sense, "when": group.when,
                        "delay": {edge: np.asarray(table).tolist() for edge, table in group.delay.items()},
                        "transition": {edge: np.asarray(table).tolist() for edge, table in group.transition.items()}}
                       for group in result.groups],
            "caps": result.caps, "notes": result.notes}
    _write(Path(folder) / corner / f"{result.cell.name}.json", json.dumps(data))


def save_left_out(folder, corner, cell_name, error):
    """results/<corner>/<cell>.json of a cell left out of the corner's library, with its measured error."""
    _write(Path(folder) / corner / f"{cell_name}.json", json.dumps({"cell": cell_name, "corner": corner, "left_out": error}))


@dataclasses.dataclass
class LeftOut:
    """A cell that a run left out of a corner's library, with its measured error."""

    cell: str
    corner: str
    error: str


def load(folder, corner, cell):
    """The stored CellResult or LeftOut of a cell (a logic.Cell) at a corner, or None if none is stored."""
    path = Path(folder) / corner / f"{cell.name}.json"
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        if data["cell"] != cell.name or data["corner"] != corner:
            raise ValueError(f"it holds {data['cell']} at {data['corner']}")
        if "left_out" in data:
            return LeftOut(cell.name, corner, str(data["left_out"]))
        groups = [characterise.TimingGroup(group["related"], group["sense"], group["when"],
                                           {edge: np.array(table, float) for edge, table in group["delay"].items()},
                                           {edge: np.array(table, float) for edge, table in group["transition"].items()})
                  for group in data["groups"]]
        shape = (len(data["slews"]), len(data["loads"]))
        for group in groups:
            for table in (*group.delay.values(), *group.transition.values()):
                if table.shape != shape or not np.isfinite(table).all():
                    raise ValueError(f"a table of {group.related} is not {shape[0]} x {shape[1]} finite numbers")
        return characterise.CellResult(cell, tuple(data["slews"]), tuple(data["loads"]), groups, data["caps"], data["notes"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise OutputError(f"{path}: cannot be read: {error}") from None
