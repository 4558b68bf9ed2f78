import csv
from pathlib import Path


def worst(rows, key, error):
    """The row with the greatest key(row); of equal ones the first. No row raises error."""
    if not rows:
        raise error("no row to take the worst of")
    found = rows[0]
    for row in rows[1:]:
        if key(row) > key(found):
            found = row
    return found


def write_csv(path, columns, lines):
    """A table of the bench: its header, then one line a row."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        writer.writerows(lines)
