"""`cerise characterise | pending | all`. Progress goes to stderr."""

import argparse
import sys
import time
from pathlib import Path

from . import characterise, kit as kitmod, liberty, logic, pending
from .spice import pool

GENERATOR = "`cerise characterise` (cerise/characterise.py, cerise/liberty.py)"
SAMPLE = ("tt_27", "sg13g2_buf_8")


def say(text):
    print(text, file=sys.stderr, flush=True)


def characterise_all(corners, cells, build, workers=None):
    """Characterise cells at corners and write build/lib/cerise_<corner>.lib. Returns [(cell, corner, error)]."""
    kit = kitmod.kit()
    known = kitmod.corners()
    unknown = [name for name in corners if name not in known]
    if unknown:
        raise SystemExit(f"cerise: unknown corner {unknown[0]!r}; the corners are {', '.join(known)}")
    ports = characterise.netlist_ports(kit.cell_spice)
    table = logic.load_cells(ports=ports)
    missing = [name for name in cells if name not in table or name not in ports]
    if missing:
        raise SystemExit(f"cerise: unknown cell {missing[0]!r}; cells.toml and the kit's netlist name {', '.join(table)}")
    lef = kit.root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    areas = {name: characterise.cell_area(lef, name) for name in cells}
    failures = []
    build = Path(build)
    (build / "lib").mkdir(parents=True, exist_ok=True)
    with pool.Pool(kit, build=build, workers=workers) as runner:
        for corner_name in corners:
            corner = known[corner_name]
            results = []
            for name in cells:
                began, before = time.time(), runner.transients
                try:
                    result = characterise.characterise_cell(runner.run, kit, corner, table[name])
                except (pool.RunError, characterise.InputError) as error:
                    failures.append((name, corner_name, str(error)))
                    say(f"{corner_name} {name}: FAILED, left out: {error}")
                    continue
                results.append(result)
                say(f"{corner_name} {name}: {runner.transients - before} transients, {time.time() - began:.1f} s"
                    + "".join(f"; {note}" for note in result.notes))
            name = f"cerise_{corner_name}"
            (build / "lib" / f"{name}.lib").write_text(liberty.library_text(name, corner, results, areas, GENERATOR))
            if corner_name == SAMPLE[0]:
                chosen = [result for result in results if result.cell.name == SAMPLE[1]]
                if chosen:
                    (build / "samples").mkdir(parents=True, exist_ok=True)
                    stem = f"cerise_{corner_name}_{SAMPLE[1]}"
                    (build / "samples" / f"{stem}.lib").write_text(liberty.library_text(stem, corner, chosen, areas, GENERATOR))
        say(f"ngspice runs started: {runner.started}; transients: {runner.transients}; cache hits: {runner.hits}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cerise", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("characterise", "all"):
        command = sub.add_parser(name, help="characterise cells into build/lib/cerise_<corner>.lib")
        command.add_argument("--corner", action="append", help="a corner (default: all three)")
        command.add_argument("--cell", action="append", help="a cell (default: the cells built so far)")
        command.add_argument("--build", default="build")
        command.add_argument("--workers", type=int, default=None)
    check = sub.add_parser("pending", help="print signoff/pending and check its rules")
    check.add_argument("path", nargs="?", default="signoff/pending")
    check.add_argument("--config", default="signoff/cerise.toml")
    args = parser.parse_args(argv)
    if args.command == "pending":
        return pending.main(args.path, args.config)
    try:
        corners = args.corner or list(kitmod.corners())
        failures = characterise_all(corners, args.cell or list(characterise.BUILT), args.build, args.workers)
    except (kitmod.KitError, logic.FunctionError) as error:
        say(f"cerise: {error}")
        return 2
    for name, corner, error in failures:
        say(f"left out: {name} at {corner}: {error}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
