"""`python -m cerise.cli characterise | cases | reduce | prove kit | pending | all`. Progress goes to stderr."""

import argparse
import sys
import time
from pathlib import Path

from . import cases as casesmod, characterise, drivers, kit as kitmod, liberty, logic, pending, reduce as reducemod, tech
from .formats import spef
from .prove.kit import KitBenchError
from .spice import pool

GENERATOR = "`cerise characterise` (cerise/characterise.py, cerise/liberty.py)"
DRIVER_GENERATOR = "`cerise characterise` (cerise/characterise.py, cerise/drivers.py)"
RECIPES, CASES = Path("tests/cases/recipes.toml"), Path("tests/cases")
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
    areas = {name: characterise.cell_area(kit.cell_lef, name) for name in table}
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
            write_drivers(runner, kit, corner, table, results, areas, build)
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


def write_drivers(runner, kit, corner, table, results, areas, build):
    """build/drivers/<corner>/<cell>.toml for all six cells: sink capacitances, and driver fits where characterised."""
    folder = Path(build) / "drivers" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    done = {result.cell.name: result for result in results}
    for name, cell in table.items():
        result = done.get(name)
        if result:
            caps, fits, slews, note = result.caps, drivers.arc_fits(result), result.slews, ""
        else:
            caps = characterise.pin_caps(runner.run, kit, corner, cell, characterise.LIGHTEST)
            fits, slews, note = [], (), "sink capacitances only: the cell is not characterised yet, so it has no driver model"
        text = drivers.file_text(cell, corner, caps, fits, slews, characterise.REFERENCE_SLEW, DRIVER_GENERATOR, note)
        (folder / f"{name}.toml").write_text(text)
    files = {name: drivers.Driver(folder / f"{name}.toml") for name in table}
    name = f"cerise_{corner.name}_linear"
    (folder.parent / f"{name}.lib").write_text(liberty.linear_library_text(name, corner, list(table.values()), files, areas, DRIVER_GENERATOR))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cerise", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("characterise", "all"):
        command = sub.add_parser(name, help="characterise cells into build/lib/cerise_<corner>.lib")
        command.add_argument("--corner", action="append", help="a corner (default: all three)")
        command.add_argument("--cell", action="append", help="a cell (default: the cells built so far)")
        command.add_argument("--build", default="build")
        command.add_argument("--workers", type=int, default=None)
    sub.add_parser("cases", help="generate tests/cases/<case>.spef and .v from tests/cases/recipes.toml")
    prove = sub.add_parser("prove", help="run a proof bench and print its figures as name = value")
    prove.add_argument("bench", choices=["kit"])
    prove.add_argument("--corner", default="tt_27")
    prove.add_argument("--build", default="build")
    red = sub.add_parser("reduce", help="per-sink Elmore tables in build/reduced/<corner>/")
    red.add_argument("--corner", action="append")
    red.add_argument("--build", default="build")
    check = sub.add_parser("pending", help="print signoff/pending and check its rules")
    check.add_argument("path", nargs="?", default="signoff/pending")
    check.add_argument("--config", default="signoff/cerise.toml")
    args = parser.parse_args(argv)
    if args.command == "pending":
        return pending.main(args.path, args.config)
    try:
        if args.command == "prove":
            from .prove import kit as kitbench
            kitbench.bench(args.corner, Path(args.build) / "drivers", out=print)
            return 0
        if args.command == "cases":
            kit = kitmod.kit()
            names = casesmod.generate(RECIPES, CASES, kit.tech_lef, kit.cell_spice)
            say(f"wrote {len(names)} cases in {CASES}")
            return 0
        corners = args.corner or list(kitmod.corners())
        if args.command == "reduce":
            return reduce_step(corners, args.build)
        failures = characterise_all(corners, args.cell or list(logic.built_cells()), args.build, args.workers)
        for name, corner, error in failures:
            say(f"left out: {name} at {corner}: {error}")
        if args.command == "all":
            reduce_step(corners, args.build)
        return 1 if failures else 0
    except (kitmod.KitError, logic.FunctionError, casesmod.CaseError, tech.TechError, spef.SpefError, drivers.FitError,
            liberty.LibertyError, KitBenchError) as error:
        say(f"cerise: {error}")
        return 2


def reduce_step(corners, build):
    kit = kitmod.kit()
    written = reducemod.reduce_all(RECIPES, CASES, Path(build) / "drivers", corners, Path(build) / "reduced", kit.cell_spice)
    say(f"wrote {len(written)} Elmore tables in {Path(build) / 'reduced'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
