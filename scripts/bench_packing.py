import argparse
import concurrent.futures
import datetime
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from cerise import characterise, kit as kitmod, logic
from cerise.spice import measure, pool

# Run: python scripts/bench_packing.py  (writes reports/bench_packing.txt; pins itself to two cores)
ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "bench_packing.txt"
CELL, CORNER = "sg13g2_nand2b_2", "tt_27"
# Cores 0 to 5 carry the machine's other jobs.
CORES = {6, 7}
WORKERS = 2
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


class FloorError(Exception):
    """A floor run that failed or printed no analysis time."""


# PACKED RUN

def children_cpu():
    """User and system CPU seconds of this process's ended children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def packed(kit, corner, cell, build):
    """(jobs run, wall s, ngspice CPU s, pool) of one cold characterisation on WORKERS workers.

    The jobs are those the pool ran: each call's jobs, without the repeats that the pool runs once a call.
    """
    calls = []
    with pool.Pool(kit, build=build, workers=WORKERS, cache=False) as runner:
        def submit(jobs):
            jobs = list(jobs)
            calls.append(jobs)
            return runner.submit(jobs)

        def run(jobs):
            return submit(jobs)()

        cpu, began = children_cpu(), time.perf_counter()
        characterise.characterise_cell(run, kit, corner, cell, submit=submit)
        wall = time.perf_counter() - began
    cpu = children_cpu() - cpu
    jobs = []
    for call in calls:
        jobs += list({runner.key(job): job for job in call}.values())
    return jobs, wall, cpu, runner


# FLOOR DECKS

def split(deck):
    """(lines up to .control, the .control lines up to quit, the lines after) of a packed deck."""
    lines = deck.splitlines()
    start = next(at for at, line in enumerate(lines) if line.strip().lower() == ".control")
    stop = next(at for at, line in enumerate(lines) if at > start and line.strip().lower() == "quit")
    return lines[:start + 1], [line.strip() for line in lines[start + 1:stop]], lines[stop:]


def unrolled(commands):
    """The .control commands with each foreach loop written out, its variable put in."""
    found, at = [], 0
    while at < len(commands):
        words = commands[at].split()
        if words and words[0] == "foreach":
            end = next(k for k in range(at + 1, len(commands)) if commands[k] == "end")
            body = commands[at + 1:end]
            if any(line.startswith("foreach") for line in body):
                raise FloorError(f"a nested foreach: {commands[at]}")
            for value in words[2:]:
                found += [line.replace(f"${words[1]}", value) for line in body]
            at = end + 1
        else:
            found.append(commands[at])
            at += 1
    return found


def floor_decks(job):
    """[(deck, point label or None)]: one deck a transient of the job, each with the settings that hold for it
    in the packed deck ahead of its one tran, and rusage after it."""
    head, commands, tail = split(job.deck)
    settings, state, echo, decks = [], {}, None, []
    for line in unrolled(commands):
        words = line.split()
        if words[0] == "set":
            settings.append(line)
        elif words[0] == "alter":
            state["alter", words[1]] = line
        elif words[0] == "alterparam":
            state["alterparam", line.split("=")[0].split()[1]] = line
        elif words[0] == "reset":
            state["reset"] = line
        elif words[0] == "echo":
            echo = line
        elif words[0] == "tran":
            label = re.search(r"cerise_point = ([^\"]+)", echo)[1] if echo else None
            body = settings + list(state.values()) + ([echo] if echo else []) + [line, "rusage all"]
            decks.append(("\n".join(head + body + tail) + "\n", label))
            echo = None
        elif line != "destroy all":
            raise FloorError(f"{job.name}: a .control line that the floor cannot place: {line}")
    if len(decks) != job.transients:
        raise FloorError(f"{job.name}: {len(decks)} floor decks for {job.transients} transients")
    return decks


# FLOOR RUNS

def floor_run(deck, label, needs, folder, kit):
    """ngspice's Total analysis time (s) of one floor deck, run in its own folder as the pool runs a job."""
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root.parent), OMP_NUM_THREADS="1",
               SPICE_USERINIT_DIR=str(folder), HOME=str(folder))
    with open(folder / "deck.log", "w") as log:
        try:
            done = subprocess.run(["setpriv", "--pdeathsig", "KILL", "ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                  stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=pool.STALL)
        except subprocess.TimeoutExpired:
            raise FloorError(f"{folder.name}: ngspice ran past its bound") from None
    text = (folder / "deck.log").read_text(errors="replace")

    # Exit, errors and figures
    # ngspice exits 0 after an error in batch mode, so the log is read for errors too.
    if done.returncode != 0:
        raise FloorError(f"{folder.name}: ngspice exited with {done.returncode}")
    bad = measure.errors(text)
    if bad:
        raise FloorError(f"{folder.name}: {bad[0]}")
    head, points = measure.parse(text)
    if label is not None and [name for name, _ in points] != [label]:
        raise FloorError(f"{folder.name}: points {[name for name, _ in points]} printed, {label} expected")
    figures = points[0][1] if label is not None else head
    missing = [name for name in needs if name not in figures]
    if missing:
        raise FloorError(f"{folder.name}: no figure {missing[0]}")
    found = ANALYSIS.search(text)
    if not found:
        raise FloorError(f"{folder.name}: no Total analysis time")
    shutil.rmtree(folder)
    return float(found[1])


def floor(jobs, kit, scratch):
    """(summed analysis s, runs, wall s) of every transient of the jobs, each a process, WORKERS at a time."""
    runs = [(deck, label, job) for job in jobs for deck, label in floor_decks(job)]
    began, total = time.perf_counter(), 0.0
    executor = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    futures = {executor.submit(floor_run, deck, label, job.needs, scratch / f"{number:04d}", kit): (job, label)
               for number, (deck, label, job) in enumerate(runs)}
    for future in concurrent.futures.as_completed(futures):
        try:
            total += future.result()
        except (FloorError, measure.MeasureError, OSError) as error:
            executor.shutdown(wait=True, cancel_futures=True)
            job, label = futures[future]
            sys.exit(f"floor run of {job.name}{f' at {label}' if label else ''} failed: {error}")
    executor.shutdown()
    return total, len(runs), time.perf_counter() - began


# RUN NAME

def command_line():
    script = Path(sys.argv[0]).resolve()
    shown = script.relative_to(ROOT) if script.is_relative_to(ROOT) else script.name
    return " ".join(["python", str(shown), *sys.argv[1:]])


def commit():
    """The short commit of HEAD, marked when the tree has uncommitted changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    return head.stdout.strip() + (" + uncommitted changes" if status.stdout.strip() else "")


# MAIN

def main():
    parser = argparse.ArgumentParser(description="One cell cold: packed ngspice CPU against the solve floor.")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--corner", default=CORNER)
    options = parser.parse_args()

    # Two cores
    available = sorted(os.sched_getaffinity(0))
    cores = CORES if CORES <= set(available) else set(available[-2:])
    os.sched_setaffinity(0, cores)
    named, revision, today = command_line(), commit(), datetime.date.today().isoformat()

    kit = kitmod.kit()
    corner = kitmod.corner(options.corner)
    cells = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))
    if options.cell not in cells:
        sys.exit(f"unknown cell {options.cell}")
    cell = cells[options.cell]

    with tempfile.TemporaryDirectory(prefix="cerise-bench-packing-") as scratch:
        scratch = Path(scratch)
        try:
            jobs, wall, cpu, runner = packed(kit, corner, cell, scratch / "build")
        except (pool.RunError, characterise.Miss) as error:
            sys.exit(f"packed run failed: {str(error).splitlines()[0]}")
        transients = sum(job.transients for job in jobs)
        if (len(jobs), transients) != (runner.started, runner.transients):
            sys.exit(f"{len(jobs)} jobs of {transients} transients recorded, the pool ran {runner.started} of "
                     f"{runner.transients}")
        print(f"packed: {len(jobs)} processes, {transients} transients, {wall:.1f} s; floor runs next", file=sys.stderr)
        analysis, runs, floor_wall = floor(jobs, kit, scratch / "floor")
    if runs != transients:
        sys.exit(f"{runs} floor runs for {transients} packed transients")
    print(f"floor: {runs} processes in {floor_wall:.1f} s wall", file=sys.stderr)

    pinned = " and ".join(str(core) for core in sorted(cores))
    lines = [f"# Generated by scripts/bench_packing.py; do not edit. Run: `{named}`, {today}, {WORKERS} workers on "
             f"{len(cores)} cores (pinned to cores {pinned} of {os.cpu_count()}), commit {revision}.",
             "# Packed: one cold characterisation of the cell, ngspice CPU by getrusage of the ended children. Floor: "
             "each transient in a process of its own, ngspice's own Total analysis time, summed.",
             f"cell = {cell.name}",
             f"corner = {corner.name}",
             f"packed_processes = {len(jobs)}",
             f"packed_transients = {transients}",
             f"packed_wall_s = {wall:.1f}",
             f"packed_ngspice_cpu_s = {cpu:.1f}",
             f"floor_processes = {runs}",
             f"floor_analysis_s = {analysis:.1f}",
             f"ratio_packed_cpu_to_floor = {cpu / analysis:.3f}"]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    REPORT.write_text(text)


if __name__ == "__main__":
    main()
