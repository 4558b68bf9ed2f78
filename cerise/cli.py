import argparse
import concurrent.futures
import resource
import signal
import sys
import time
from pathlib import Path

from . import (cases as casesmod, characterise, drivers, kit as kitmod, liberty, logic, outputs, pending,
               reduce as reducemod, tech, tools)
from .formats import spef, verilog
from .prove import (caps as capsbench, histograms, kit as kitbench, playback as playbackbench, reference,
                    sta as stabench, thevenin)
from .spice import measure, pool

GENERATOR = "`cerise characterise` (cerise/characterise.py, cerise/liberty.py)"
RECIPES, CASES = Path("tests/cases/recipes.toml"), Path("tests/cases")
ROUTED = Path("tests/fixtures/routed")
PENDING = Path("signoff/pending")
BUILD = Path("build")
SAMPLE = ("tt_27", "sg13g2_buf_8")


class UsageError(Exception):
    """A command line that names an unknown corner or cell, or a cell that is not built."""


# Every error of the project's own kinds is printed as one line; any other exception keeps its traceback.
ERRORS = (UsageError, kitmod.KitError, logic.FunctionError, casesmod.CaseError, tech.TechError, spef.SpefError,
          drivers.FitError, liberty.LibertyError, kitbench.KitBenchError, pool.RunError, pool.DeckError,
          measure.MeasureError, characterise.Miss, outputs.OutputError, pending.PendingError, verilog.VerilogError,
          reducemod.ReduceError, playbackbench.PlaybackError, stabench.StaError, capsbench.CapsError, reference.PlanError, thevenin.TheveninError,
          histograms.HistogramError, tools.ToolError)


def say(text):
    print(text, file=sys.stderr, flush=True)


# CHARACTERISATION

def check_names(corners, cells, table):
    """The corners and cells asked, each once, in the order asked; unknown or unbuilt names are a UsageError."""
    known = kitmod.corners()
    for name in corners:
        if name not in known:
            raise UsageError(f"unknown corner {name!r}; the corners are {', '.join(known)}")
    for name in cells:
        if name not in table:
            raise UsageError(f"unknown cell {name!r}; cells.toml names {', '.join(table)}")
        if not table[name].built:
            raise UsageError(f"{name} is not built yet (cells.toml: built = false), so it cannot be characterised")
    return [known[name] for name in dict.fromkeys(corners)], list(dict.fromkeys(cells))


def cpu_seconds():
    """User and system CPU seconds of this process and of its ended children (the ngspice runs)."""
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


def characterise_into(stage, corners, names, table, workers=None):
    """Characterise cells at corners into the stage. Returns the failures [(corner, cell, error)].

    The cells of a corner are characterised together, each in a thread of its own, so that the pool
    has every job of the corner that can be known and runs the longest first. A measured miss is no
    failure: the cell is stored as left out, with its error. A failed run is one; the run goes on, so
    that every failure is named, and the caller swaps nothing in.
    """
    kit = kitmod.kit()
    areas = {name: kitmod.cell_area(kit.cell_lef, name) for name in table}
    results = stage.path("results")
    source = outputs.made_by(kit, pool.ngspice_version())
    # The cases' driver states are tabled in full, so a stored result holds them (Design review, R23).
    tied = casesmod.tied_states(RECIPES, CASES, table)
    failures = []
    with pool.Pool(kit, build=stage.build, workers=workers) as runner:
        for corner in corners:
            failed = len(failures)
            began, cpu, started, transients = time.time(), cpu_seconds(), runner.started, runner.transients

            def one(name):
                """(result or miss, seconds, transients run, driver file) of one cell."""
                asked, start = [0], time.time()

                def submit(jobs):
                    wait = runner.submit(jobs)
                    asked[0] += wait.transients
                    return wait

                try:
                    found = characterise.characterise_cell(lambda jobs: submit(jobs)(), kit, corner, table[name],
                                                           tied=tied.get(name, ()), submit=submit)
                except characterise.Miss as miss:
                    return miss, time.time() - start, asked[0], None
                # The cell's fits while the other cells' jobs run
                text = drivers.driver_text(runner, kit, corner, table[name], found, tied.get(name, ()))
                return found, time.time() - start, asked[0], text

            # Cells that are not built get their capacitances alone, alongside.
            unbuilt = [name for name, cell in table.items() if not cell.built]
            threads = concurrent.futures.ThreadPoolExecutor(max(1, len(names) + len(unbuilt)),
                                                            thread_name_prefix="cerise-cell")
            try:
                futures = {name: threads.submit(one, name) for name in names}
                capacitances = {name: threads.submit(drivers.driver_text, runner, kit, corner, table[name], None)
                                for name in unbuilt}
                texts = {}
                for name in names:
                    try:
                        found, seconds, asked, texts[name] = futures[name].result()
                    except (pool.RunError, pool.DeckError, drivers.FitError) as error:
                        failures.append((corner.name, name, str(error)))
                        say(f"{corner.name} {name}: FAILED: {error}")
                        continue
                    if isinstance(found, characterise.Miss):
                        outputs.save_left_out(results, corner.name, name, str(found), source)
                        say(f"{corner.name} {name}: left out: {found}")
                        continue
                    outputs.save_result(results, corner.name, found, source)
                    say(f"{corner.name} {name}: {asked} transients, {seconds:.1f} s"
                        + "".join(f"; {note}" for note in found.notes))
                for name, future in capacitances.items():
                    try:
                        texts[name] = future.result()
                    except (pool.RunError, pool.DeckError) as error:
                        failures.append((corner.name, name, str(error)))
                        say(f"{corner.name} {name}: FAILED: {error}")
            except BaseException:
                # Ends every ngspice run and fails every queued job, so that the cells' threads end.
                runner.close()
                raise
            finally:
                threads.shutdown(wait=True)
            if len(failures) == failed:
                try:
                    write_corner(stage, runner, kit, corner, table, areas, source, texts)
                except (pool.RunError, pool.DeckError, drivers.FitError) as error:
                    failures.append((corner.name, "driver files", str(error)))
                    say(f"{corner.name} driver files: FAILED: {error}")
            say(f"{corner.name}: {runner.started - started} ngspice processes, {runner.transients - transients} transients, "
                f"{time.time() - began:.1f} s wall, {cpu_seconds() - cpu:.1f} s CPU")
        say(f"ngspice runs started: {runner.started}; transients: {runner.transients}; cache hits: {runner.hits}")
    return failures


def write_corner(stage, runner, kit, corner, table, areas, source, texts=None):
    """The corner's library, sample, driver files and linear library, from the stored result of every built cell.

    texts {cell: driver file}: files made already from the results just stored. A corner whose every built
    cell is left out has no library: its files are dropped.
    """
    stored = {}
    for cell in table.values():
        if not cell.built:
            continue
        found = outputs.load(stage.path("results"), corner.name, cell, source)
        if found is None:
            raise outputs.OutputError(f"{stage.build / 'results' / corner.name / (cell.name + '.json')}: no result of "
                                      f"{cell.name} at {corner.name}, so a library would lack it; characterise it too")
        stored[cell.name] = found
    kept = [found for found in stored.values() if isinstance(found, characterise.CellResult)]
    tied = casesmod.tied_states(RECIPES, CASES, table)
    drivers.write_drivers(runner, kit, corner, table, stored, areas, stage.path("drivers"), tied, texts)
    name = f"cerise_{corner.name}"
    library = stage.path("lib", f"{name}.lib")
    sample = stage.path("samples", f"cerise_{corner.name}_{SAMPLE[1]}.lib")
    linear = stage.path("drivers", f"{name}_linear.lib")
    if not kept:
        for path in (library, sample, linear):
            path.unlink(missing_ok=True)
        return
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text(liberty.library_text(name, corner, kept, areas, GENERATOR))
    chosen = [result for result in kept if result.cell.name == SAMPLE[1]]
    if corner.name == SAMPLE[0]:
        # A sample cell left out drops its sample, so that signoff's rebuilt check sees it gone.
        sample.unlink(missing_ok=True)
        if chosen:
            sample.parent.mkdir(parents=True, exist_ok=True)
            sample.write_text(liberty.library_text(sample.stem, corner, chosen, areas, GENERATOR))


def left_out_rows(stage, table):
    """[(pending key, reason)] of every corner, cell and arc that the stored results leave out."""
    found = []
    for corner in kitmod.corners():
        stored = {cell.name: outputs.load(stage.path("results"), corner, cell) for cell in table.values() if cell.built}
        if not any(stored.values()):
            continue
        gone = {name: item for name, item in stored.items() if isinstance(item, outputs.LeftOut)}
        if len(gone) == len(stored):
            found.append((f"cerise:liberty:{corner}/present", "left out by the last run, every built cell missed: "
                          + "; ".join(item.error for item in gone.values())))
            continue
        for name, item in stored.items():
            if isinstance(item, outputs.LeftOut):
                found.append((f"cerise:liberty:{name}/{corner}/present", f"left out by the last run: {item.error}"))
            elif item is not None:
                found += [(f"brief:arc:{name}/{pin}/{sense}/{corner}", f"left out by the last run: {error}")
                          for pin, sense, error in item.left_out]
    return found


# REDUCTION

def reduce_into(stage, corners):
    """The cases' tables and the routed fixture's; False when a net of the fixture was refused."""
    kit = kitmod.kit()
    names = [corner.name for corner in corners]
    written = reducemod.reduce_all(RECIPES, CASES, stage.path("drivers"), names, stage.path("reduced"), kit.cell_spice)
    say(f"wrote {len(written)} Elmore tables")
    code = reducemod.reduce_spef_file(ROUTED / "routed.spef", names, stage.path("drivers"), stage.path("reduced"),
                                      ROUTED / "routed.v", say=say)
    return code == 0


def reduce_file(args, corners):
    """`cerise reduce --spef FILE`: the file's tables beside the cases', in a name that no case has."""
    for corner in corners:
        kitmod.corner(corner)
    stem = Path(args.spef).stem
    out = Path(args.out) if args.out else Path(args.build) / "reduced"
    if not args.out and stem in {recipe["name"] for recipe in casesmod.read_recipes(RECIPES)}:
        raise UsageError(f"{args.spef} has the name of a case, whose tables it would replace; give --out")
    code = reducemod.reduce_spef_file(args.spef, corners, Path(args.build) / "drivers", out, args.verilog, args.net, say)
    say(f"tables in {out}")
    return code


# RUN

def run(command, corners, cells, build, workers=None, pending_path=None):
    """`characterise`, `all` or `reduce`: every output staged, and swapped in only when nothing failed. Returns the exit code.

    The left-out rows go to pending_path; without one, to signoff/pending for the project's own build/
    only, since the list speaks of the libraries that signoff judges.
    """
    table = logic.load_cells(ports=kitmod.netlist_ports(kitmod.kit().cell_spice))
    corners, cells = check_names(corners, cells, table)
    # A left-out arc names a corner of the kit.
    for cell in table.values():
        for _, _, where, _ in cell.left_out:
            kitmod.corner(where)
    if pending_path is None and Path(build).resolve() == BUILD.resolve():
        pending_path = PENDING
    listed = None
    if pending_path is not None and command != "reduce":
        try:
            listed = Path(pending_path).read_text()
        except OSError as error:
            raise pending.PendingError(f"{pending_path}: cannot be read: {error.strerror}") from None
        pending.with_left_out(listed, [], path=pending_path)
    with outputs.Stage(build) as stage:
        say_finished(stage.build, stage.finished)
        if command in ("characterise", "all"):
            failures = characterise_into(stage, corners, cells, table, workers)
            if failures:
                for corner, name, error in failures:
                    say(f"cerise: FAILED {corner} {name}: {error}")
                say(f"cerise: {len(failures)} failed; no output in {stage.build} was replaced")
                return 1
        if command in ("reduce", "all") and not reduce_into(stage, corners):
            say(f"cerise: a net of {ROUTED / 'routed.spef'} was refused; no output in {stage.build} was replaced")
            return 1
        files = []
        if command != "reduce":
            rows = left_out_rows(stage, table)
            if listed is None:
                for key, reason in rows:
                    say(f"left out (not written to a pending list, for a build of its own): {key}  {reason}")
            else:
                files.append((pending_path, pending.with_left_out(listed, rows, path=pending_path)))
        stage.commit(files)
    return 0


def say_finished(build, stages):
    for stage in stages:
        say(f"cerise: finished the swap into {build} that a stopped run left halfway ({stage})")


def settled(build):
    """build/ with the swap of a stopped run finished, for a command that reads it; a swap under way is refused.
    Returns the output folders as they are then (outputs.folders_seen), to be checked at the command's end.

    A stopped run had staged every output before it wrote its plan, so its swap is finished, not undone,
    as the next run would finish it (Method, section Outputs).
    """
    say_finished(Path(build).resolve(), outputs.settle(build))
    return outputs.folders_seen(build)


def read_build(args):
    """`prove`, `histograms` or `reduce --spef`: the commands that read build/. Returns the exit code."""
    if args.command == "prove":
        if args.bench == "playback":
            listed = args.pending or (PENDING if Path(args.build).resolve() == BUILD.resolve() else None)
            playbackbench.bench(args.corner, args.build, RECIPES, CASES, out=print, workers=args.workers,
                                pending_path=listed)
        elif args.bench == "caps":
            capsbench.bench(args.corner, args.build, RECIPES, CASES, out=print, workers=args.workers)
        elif args.bench == "sta":
            listed = args.pending or (PENDING if Path(args.build).resolve() == BUILD.resolve() else None)
            stabench.bench(args.corner, args.build, RECIPES, CASES, out=print, workers=args.workers,
                           pending_path=listed)
        else:
            kitbench.bench(args.corner, Path(args.build) / "drivers", out=print,
                           pending_path=args.pending or kitbench.PENDING)
        return 0
    if args.command == "histograms":
        written = histograms.write(Path(args.build) / "prove" / "playback",
                                   Path(args.build) / "signoff" / "cerise" / "report.json", args.out,
                                   args.run.replace("BUILD", args.build))
        say(f"wrote {len(written)} files in {args.out}")
        return 0
    return reduce_file(args, args.corner or list(kitmod.corners()))


# COMMAND LINE

def interrupt(number, frame):
    """One Ctrl-C ends the run; another while it ends is ignored, so that its clean-up finishes."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    raise KeyboardInterrupt


def main(argv=None):
    """The command line; Ctrl-C ends a command with one line and exit code 130."""
    held = signal.signal(signal.SIGINT, interrupt)
    try:
        return command(argv)
    except KeyboardInterrupt:
        say("cerise: interrupted: its ngspice runs were ended, and no output it stages was replaced")
        return 130
    finally:
        signal.signal(signal.SIGINT, held)


def command(argv=None):
    parser = argparse.ArgumentParser(prog="cerise", description="Cerise: characterise, reduce and prove (progress on stderr)")
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("characterise", "all"):
        command = sub.add_parser(name, help="characterise cells into build/lib/cerise_<corner>.lib"
                                 + (" and reduce the cases" if name == "all" else ""))
        command.add_argument("--corner", action="append", help="a corner (default: all three)")
        command.add_argument("--cell", action="append", help="a cell, merged into the libraries (default: the built cells)")
        command.add_argument("--build", default="build")
        command.add_argument("--workers", type=int, default=None)
        command.add_argument("--pending", help="the pending list that left-out items are written to (default: "
                             "signoff/pending for the build folder build, none for another)")
    sub.add_parser("cases", help="generate tests/cases/<case>.spef and .v from tests/cases/recipes.toml")
    prove = sub.add_parser("prove", help="run a proof bench and print its figures as name = value")
    prove.add_argument("bench", choices=["kit", "playback", "sta", "caps"])
    prove.add_argument("--corner", default="tt_27")
    prove.add_argument("--build", default="build")
    prove.add_argument("--workers", type=int, default=None)
    prove.add_argument("--pending", help="the pending list that playback's left-out arcs are written to (default: "
                       "signoff/pending for the build folder build, none for another)")
    red = sub.add_parser("reduce", help="per-sink Elmore tables in build/reduced/<corner>/, of the cases or of a SPEF file")
    red.add_argument("--corner", action="append")
    red.add_argument("--build", default="build")
    red.add_argument("--spef", help="a SPEF file to reduce instead of the cases; exit 1 when a net is refused")
    red.add_argument("--verilog", help="the design's Verilog, whose ties decide the repeaters that need them")
    red.add_argument("--net", help="reduce this net of the SPEF file only")
    red.add_argument("--out", help="the folder of the file's tables (default: BUILD/reduced)")
    charts = sub.add_parser("histograms", help="error histograms and tables of the playback proof and signoff's arcs")
    charts.add_argument("--build", default="build")
    charts.add_argument("--out", default="build/histograms")
    charts.add_argument("--run", default="the playback proof in BUILD/prove/playback and signoff's BUILD/signoff/cerise/"
                        "report.json of the last `make test`", help="words that name the run that made the data")
    check = sub.add_parser("pending", help="print signoff/pending and check its rules")
    check.add_argument("path", nargs="?", default=str(PENDING))
    check.add_argument("--config", default="signoff/cerise.toml")
    args = parser.parse_args(argv)
    if args.command == "pending":
        return pending.main(args.path, args.config)
    try:
        # Commands that read build/ read one run's outputs
        if args.command in ("prove", "histograms") or (args.command == "reduce" and args.spef):
            seen = settled(args.build)
            code = read_build(args)
            outputs.unswapped(args.build, seen)
            return code
        if args.command == "cases":
            kit = kitmod.kit()
            names = casesmod.generate(RECIPES, CASES, kit.tech_lef, kit.cell_spice)
            say(f"wrote {len(names)} cases in {CASES}")
            return 0
        corners = args.corner or list(kitmod.corners())
        if args.command == "reduce":
            if args.verilog or args.net or args.out:
                raise UsageError("--verilog, --net and --out go with --spef")
            return run("reduce", corners, [], args.build)
        return run(args.command, corners, args.cell or list(logic.built_cells()), args.build, args.workers, args.pending)
    except ERRORS as error:
        say(f"cerise: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
