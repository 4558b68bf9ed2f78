import dataclasses
import datetime
import filecmp
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from cerise import kit as kitmod, logic, reduce as reducemod
from cerise.model import math as mathmod, moments, tree
from cerise.formats import spef
from cerise.prove import playback
from cerise.spice import pool
from cerise.units import FF, PS

# Whether playback's long class sees the planted fault lumped_far_end. The case builder is patched in a scratch
# copy of the repository, the cases are built again there, and playback runs on the long cases before and after.
# Both sides of playback read the same SPEF, so the gate sees only how the reduced model copes with the faulted net.
# A case that playback refuses is played again with C_near's rounding residue taken as 0 F.
# Needs build/drivers and build/cache (`make run`); the scratch copy gets its own build, so build/ is only read.
# Run: CERISE_WORKERS=2 PYTHONPATH=. python scripts/probe_lumped_far_end_playback.py \
#          > reports/probe_lumped_far_end_playback.txt

ROOT = Path(__file__).resolve().parent.parent
PATCH = Path("tests/faults/lumped_far_end.patch")
CORNER = "tt_27"
LONG = ("long_a", "long_b", "long_c")
FLOAT = mathmod.FloatMath()


def say(text):
    print(text, file=sys.stderr, flush=True)


# SCRATCH COPY

def scratch_copy(into):
    """The repository's tracked files as they stand, with build/drivers and build/cache, under into."""
    listed = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z"], capture_output=True, check=True).stdout
    for name in listed.decode().split("\0"):
        source = ROOT / name
        if not name or not source.is_file():
            continue
        target = into / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    for part in ("drivers", "cache"):
        if not (ROOT / "build" / part).is_dir():
            sys.exit(f"no build/{part}: run `make run` first")
        shutil.copytree(ROOT / "build" / part, into / "build" / part)


def build_cases(copy):
    """`cerise cases` run in the copy, on the copy's code."""
    env = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-m", "cerise.cli", "cases"], cwd=copy, env=env, capture_output=True,
                          text=True)
    if done.returncode != 0:
        sys.exit(f"`cerise cases` failed in the scratch copy:\n{done.stdout}{done.stderr}")


def apply_patch(copy):
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / PATCH)], cwd=copy,
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"{PATCH} does not apply:\n{done.stdout}{done.stderr}")


# NETS

def wire_figures(case, cells):
    """{sink node: (far-end wire Elmore s, net R ohm, net C F)}: the SPEF's wire alone, no driver and no pin C."""
    forest = spef.build_trees(case.read, lambda driver, pin: (0.0, 0.0), lambda cell, pin: 0.0,
                              logic.repeater_test(cells, case.netlist.ties()))
    if forest.refused:
        sys.exit(f"case {case.name}: {forest.refused[0]}")
    pin_of = {id(sink): node for node, sink in forest.sinks.items()}
    found = {}
    for name, root in forest.roots.items():
        net = case.read.nets[name]
        ohms, farads = sum(value for _, _, value in net.resistors), sum(net.caps.values())
        for sink, (_, wire) in tree.analyse(root, FLOAT).items():
            found[pin_of[id(sink)]] = (wire, ohms, farads)
    if not found:
        sys.exit(f"case {case.name}: no sink")
    return found


# PLAYBACK

# A pi's near C within this share of y1 of zero is rounding: C_near = y1 - y2^2 / y3 of a single-pole net.
ROUNDING = 1e-9  # share of y1


def clamped(original, residues):
    """moments.pi_model with a rounding residue of C_near taken as 0 F, each residue kept in residues."""
    def pi_model(y1, y2, y3, math):
        pi = original(y1, y2, y3, math)
        if not pi.lumped and abs(pi.near) <= ROUNDING * abs(y1):
            residues.append(pi.near)
            return dataclasses.replace(pi, near=0.0)
        return pi
    return pi_model


def state(copy, kit, corner, cells, files):
    """The long cases in the copy: (wire figures, rows, {case: playback's refusal}, C_near residues, runs, hits).

    Each case is played back as the bench stands; a case that playback refuses is played again with C_near's
    rounding residue taken as 0 F, so that the gate's figure can still be read.
    """
    found = {case.name: case for case in playback.load_cases(copy / "tests" / "cases" / "recipes.toml",
                                                             copy / "tests" / "cases", cells)}
    missing = [name for name in LONG if name not in found]
    if missing:
        sys.exit(f"no case {', '.join(missing)} in the recipes")
    cases = [found[name] for name in LONG]
    wires = {case.name: wire_figures(case, cells) for case in cases}
    rows, refused, residues = [], {}, []
    with pool.Pool(kit, build=copy / "build") as runner:
        for case in cases:
            try:
                rows += playback.play(runner.run, kit, corner, cells, files, [case])
                continue
            except playback.PlaybackError as error:
                refused[case.name] = str(error)
            original = moments.pi_model
            moments.pi_model = clamped(original, residues)
            try:
                rows += playback.play(runner.run, kit, corner, cells, files, [case])
            finally:
                moments.pi_model = original
        started, hits = runner.started, runner.hits
    if not rows:
        sys.exit("playback gave no row")
    return wires, rows, refused, residues, started, hits


def main():
    began = time.monotonic()
    kit = kitmod.kit()
    corner = kitmod.corner(CORNER)
    cells = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))
    slews = ", ".join(f"{slew / PS:.4g}" for slew in playback.SLEWS)
    print(f"# Generated by scripts/probe_lumped_far_end_playback.py; do not edit. Run {datetime.date.today()}.")
    print(f"# Fault {PATCH.stem} ({PATCH}) against playback's long class: cases {', '.join(LONG)} at {CORNER}, "
          f"input edges {' and '.join(playback.EDGES)}, input slews {slews} ps.")
    print("# Cases built again by `cerise cases` in a scratch copy, unpatched and then patched; playback's bench on "
          "each, drivers and cache from build/.")

    with tempfile.TemporaryDirectory() as scratch:
        copy = Path(scratch) / "cerise"
        say("copying the repository")
        scratch_copy(copy)
        files = reducemod.driver_files(copy / "build" / "drivers", CORNER, cells)
        runs = {}

        # Unpatched
        say("cases, unpatched")
        build_cases(copy)
        same = {name: all(filecmp.cmp(copy / "tests" / "cases" / f"{name}{suffix}",
                                      ROOT / "tests" / "cases" / f"{name}{suffix}", shallow=False)
                          for suffix in (".spef", ".v")) for name in LONG}
        say("playback, unpatched")
        runs["unpatched"] = state(copy, kit, corner, cells, files)

        # Patched
        apply_patch(copy)
        say("cases, patched")
        build_cases(copy)
        say("playback, patched")
        runs["patched"] = state(copy, kit, corner, cells, files)

    before_wires, before_rows = runs["unpatched"][:2]
    after_wires, after_rows = runs["patched"][:2]

    # NETS
    print()
    print("# The SPEF's far-end wire Elmore (no driver, no pin C); R and C are the net's sums, vias included.")
    print("# Unpatched cases rebuilt in the copy are byte for byte the tracked ones: "
          + ", ".join(f"{name} {'yes' if same[name] else 'NO'}" for name in LONG) + ".")
    print("case     sink    net_r_ohm  net_c_ff_before  net_c_ff_after  elmore_ps_before  elmore_ps_after  "
          "after_over_before  before_over_rc  after_over_rc")
    for name in LONG:
        for node in sorted(before_wires[name]):
            if node not in after_wires[name]:
                sys.exit(f"case {name}: sink {node} is gone under the fault")
            wire, ohms, farads = before_wires[name][node]
            moved, _, moved_farads = after_wires[name][node]
            print(f"{name:<8} {node:<7} {ohms:>9.2f} {farads / FF:>16.3f} {moved_farads / FF:>15.3f} "
                  f"{wire / PS:>17.3f} {moved / PS:>16.3f} {moved / wire:>18.4f} {wire / (ohms * farads):>15.4f} "
                  f"{moved / (ohms * moved_farads):>14.4f}")

    # PLAYBACK AS IT STANDS
    print()
    print("# Playback as the bench stands, case by case:")
    for label, (_, _, refused, residues, started, hits) in runs.items():
        for name in LONG:
            print(f"# {label} {name}: " + (f"REFUSED: {refused[name]}" if name in refused else "played back"))
        if residues:
            print(f"# {label}: the refused cases played again with C_near taken as 0 F, {len(residues)} pis, "
                  f"residues {min(residues):.3g} to {max(residues):.3g} F (marked * below)")
        print(f"# {label}: ngspice runs {started}, cache hits {hits}")

    # EVERY RUN
    print()
    print("# Every run: the transistor-level t50 (reference) and playback's figures, unpatched and patched.")
    print("case     edge  slew_ps  sink    t50_ref_ps_before  t50_ref_ps_after  ref_shift_pct  error_pct_before  "
          "error_pct_after  normalised_before  normalised_after")
    refused = {label: run[2] for label, run in runs.items()}
    keyed = {(row["case"], row["input_edge"], row["input_slew"], row["sink"]): row for row in after_rows}
    for row in before_rows:
        key = (row["case"], row["input_edge"], row["input_slew"], row["sink"])
        if key not in keyed:
            sys.exit(f"no patched row of {' '.join(map(str, key))}")
        moved = keyed[key]
        shift = (moved["t50_reference"] - row["t50_reference"]) / row["t50_reference"]
        marks = ["*" if row["case"] in refused[label] else " " for label in ("unpatched", "patched")]
        print(f"{row['case']:<8} {row['input_edge']:<5} {row['input_slew'] / PS:>7.4g}  {row['sink']:<7} "
              f"{row['t50_reference'] / PS:>17.3f} {moved['t50_reference'] / PS:>17.3f} {100 * shift:>+14.2f} "
              f"{100 * row['error']:>+16.3f}{marks[0]} {100 * moved['error']:>+15.3f}{marks[1]} "
              f"{row['normalised']:>17.4f}{marks[0]} {moved['normalised']:>15.4f}{marks[1]}")

    # WORST OF EACH CASE
    print()
    print("# Each case's worst sink by normalised figure (|error| over the larger of 5 % and 2 ps; the gate is 1).")
    print("# The error splits into the sink part (the pi and poles fed the reference's driver waveform) and the "
          "driver part.")
    print("case     fault      worst_normalised  error_pct  sink_part_pct  driver_part_pct  sink    edge  slew_ps  "
          "playback")
    for name in LONG:
        for label, rows in (("unpatched", before_rows), ("patched", after_rows)):
            top = playback.worst([row for row in rows if row["case"] == name], lambda row: row["normalised"])
            print(f"{name:<8} {label:<10} {top['normalised']:>16.4f} {100 * top['error']:>+10.3f} "
                  f"{100 * top['sink_part']:>+14.3f} {100 * top['driver_part']:>+16.3f}  {top['sink']:<7} "
                  f"{top['input_edge']:<5} {top['input_slew'] / PS:>7.4g}  "
                  f"{'refused; C_near 0 F' if name in refused[label] else 'as it stands'}")

    # GATE
    print()
    gates = {}
    for label, rows in (("unpatched", before_rows), ("patched", after_rows)):
        top = playback.worst(rows, lambda row: row["normalised"])
        gates[label] = top["normalised"] <= 1
        print(f"# {label}: {len(rows)} sinks; worst_normalised = {top['normalised']:.4f} ({top['case']} {top['sink']} "
              f"{top['input_edge']} {top['input_slew'] / PS:.4g} ps); the gate {'passes' if gates[label] else 'FAILS'}"
              + (f"; playback refused {', '.join(sorted(refused[label]))}" if refused[label] else ""))
    print(f"# Under {PATCH.stem}: the gate on the long class {'passes' if gates['patched'] else 'FAILS'}; "
          + (f"`cerise prove playback` stops with an error on {', '.join(sorted(refused['patched']))}."
             if refused["patched"] else "playback runs through."))
    print(f"# Wall time {time.monotonic() - began:.0f} s on two workers.")


if __name__ == "__main__":
    main()
