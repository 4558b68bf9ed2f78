import fcntl
import re
import sys
import tomllib
from pathlib import Path

from . import logic

ACCURACY = re.compile(r"^[^:\s]+:(arcs|reference|spec)(:|$)")
MEASURED = re.compile(r"\d+(\.\d+)?\s*(%|ps|ns|fF|pF|ohm|kohm)")


class PendingError(Exception):
    """A pending list that cannot be read."""


def rows(text, path=None, first=1):
    """[(key, reason)] of the list; comments and blank lines are skipped. A row with no reason is an error,
    named by the list's path and its line there (first: the line number of the text's first line)."""
    where = f"{path}: " if path else ""
    found = []
    for number, line in enumerate(text.splitlines(), first):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise PendingError(f"{where}line {number}: a row is KEY and a reason of three words or more: {stripped!r}")
        found.append((parts[0], parts[1]))
    return found


def benches(config_text, path="the configuration"):
    """The bench names of a signoff configuration."""
    try:
        data = tomllib.loads(config_text)
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{path}: cannot be read: {error}") from None
    return {entry.get("name") for entry in data.get("bench", [])}


def faults(entries, bench_names, built=None):
    """The broken rules, one line each, for [(key, reason)]. built: the built cells (default: cells.toml's)."""
    built = logic.built_cells() if built is None else built
    found = []
    for key, reason in entries:
        # Accuracy checks, never waived
        if ACCURACY.match(key):
            found.append(f"{key}: an accuracy check never stands on the list")

        # Proof whose bench exists
        if key.startswith("brief:proof:"):
            item = key.split(":", 2)[2]
            if item in bench_names or item.split("_")[0] in bench_names:
                found.append(f"{key}: bench {item.split('_')[0] if item not in bench_names else item} exists, so the proof is built")

        # Left-out rows carry a number. A cell row is one once the cell is built; brief:arc and brief:miss rows
        # always are, but for the locked wildcard rows that only name the form.
        left_out = (key.startswith(("brief:arc:", "brief:miss:")) and not key.endswith(":*")) or (
            re.match(r"^[^:]+:liberty:", key) and key.split(":", 2)[2].split("/")[0] in built)
        if left_out and not MEASURED.search(reason):
            found.append(f"{key}: a left-out cell, corner or arc, or a listed miss, carries its measured number")
    return found


def listed(key, path="signoff/pending"):
    """Whether the list holds a row of exactly this key; a wildcard row does not count."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"{path}: cannot be read: {error.strerror}") from None
    return any(found == key for found, _ in rows(text, path))


# LEFT-OUT ROWS

BEGIN = "# LEFT OUT BY THE LAST RUN: written by `cerise characterise` from build/results; do not edit"
END = "# END OF LEFT OUT"
CHARACTERISE = (BEGIN, END)
PLAYBACK = ("# LEFT OUT BY PLAYBACK: written by `cerise prove playback`, one corner at a time; do not edit",
            "# END OF LEFT OUT BY PLAYBACK")


def _block(lines, block, path=None):
    """(first, last) line numbers of a block, None when there is none; a garbled block is an error."""
    begin, end = block
    starts = [number for number, line in enumerate(lines) if line.strip() == begin]
    ends = [number for number, line in enumerate(lines) if line.strip() == end]
    if len(starts) > 1 or len(ends) != len(starts) or (starts and ends[0] < starts[0]):
        raise PendingError(f"{path or 'the pending list'}: the block {begin!r} is garbled: {len(starts)} openings and "
                           f"{len(ends)} endings")
    return (starts[0], ends[0]) if starts else None


def with_left_out(text, left_out, block=CHARACTERISE, path=None):
    """The list's text with its block of left-out rows replaced by [(key, reason)]; no block when there are none.

    The block is the run's: it is rewritten whole from the cells it left out, so a cell that passes again
    leaves the list. The rows outside it are kept as they are; the characterise block stays above the playback one.
    path names the list in errors.
    """
    # Rows as the list holds them, so that an error names the line that the user sees
    rows(text, path)
    lines = text.splitlines()
    for other in (CHARACTERISE, PLAYBACK):
        _block(lines, other, path)
    found = _block(lines, block, path)
    after = []
    if found:
        after = lines[found[1] + 1:]
        lines = lines[:found[0]]
    elif block == CHARACTERISE and _block(lines, PLAYBACK, path):
        first, _ = _block(lines, PLAYBACK, path)
        lines, after = lines[:first], lines[first:]
    while lines and not lines[-1].strip():
        lines.pop()
    while after and not after[0].strip():
        after.pop(0)
    if left_out:
        width = max(len(key) for key, _ in left_out) + 2
        lines += ["", block[0]] + [f"{key:<{width}}{reason}" for key, reason in left_out] + [block[1]]
    if after:
        lines += [""] + after
    rows("\n".join(lines), path)
    return "\n".join(lines) + "\n"


def block_rows(text, block, path=None):
    """[(key, reason)] of a block of the list's text."""
    lines = text.splitlines()
    found = _block(lines, block, path)
    return rows("\n".join(lines[found[0] + 1:found[1]]), path, found[0] + 2) if found else []


def write_block(path, block, suffix, left_out):
    """Rewrite a block of the list at path: its rows whose key ends with suffix give way to left_out."""
    path = Path(path)
    try:
        with open(path, "r+") as stream:
            # The corners' benches may write at once: one at a time under a lock.
            fcntl.flock(stream, fcntl.LOCK_EX)
            text = stream.read()
            kept = [(key, reason) for key, reason in block_rows(text, block, path) if not key.endswith(suffix)]
            changed = with_left_out(text, kept + list(left_out), block, path)
            stream.seek(0)
            stream.write(changed)
            stream.truncate()
    except OSError as error:
        raise PendingError(f"{path}: cannot be written: {error.strerror}") from None


def main(path="signoff/pending", config="signoff/cerise.toml"):
    """Print the list and its broken rules. Returns 0 when it keeps the rules, 1 when not, 2 when unreadable."""
    try:
        text = Path(path).read_text()
        config_text = Path(config).read_text()
        entries = rows(text, path)
        broken = faults(entries, benches(config_text, config))
    except OSError as error:
        print(f"cerise pending: {error.filename}: cannot be read: {error.strerror}", file=sys.stderr)
        return 2
    except PendingError as error:
        print(f"cerise pending: {error}", file=sys.stderr)
        return 2
    print(f"{path}: {len(entries)} rows")
    for key, reason in entries:
        print(f"  {key}  {reason}")
    for line in broken:
        print(f"pending rule broken: {line}", file=sys.stderr)
    return 1 if broken else 0
