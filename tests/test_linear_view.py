from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from cerise import characterise, kit as kitmod, logic
from cerise.prove import playback
from cerise.spice import measure
from cerise.units import FF, NS, PF, PS

from test_sta import bilinear

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "drivers"

# Points that the sample must hold: the linear view missed the bound at both when it was each slew's whole-axis line.
NAMED = {"ff_m40": ("sg13g2_nand2b_2", "B", "rise", 355 * PS, 126.79 * FF),
         "tt_27": ("sg13g2_mux2_2", "A0", "fall", 29.3 * PS, 2.198 * FF)}


def midway(axis, index):
    return (axis[index] + axis[index + 1]) / 2


def unseen_points(slews, loads):
    """(slew, load) midway in five intervals: the first and last of each axis in their four pairs, as characterise's
    sample points take the grid's corners, and the middle interval of both. No fit saw them."""
    last_slew, last_load = len(slews) - 2, len(loads) - 2
    intervals = [(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), (len(slews) // 2, len(loads) // 2)]
    return [(midway(slews, row), midway(loads, column)) for row, column in intervals]


def test_unseen_points_lie_midway_off_the_grid():
    slews, loads = [1.0, 2.0, 4.0, 8.0, 16.0], [10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert unseen_points(slews, loads) == [(1.5, 15.0), (1.5, 240.0), (12.0, 15.0), (12.0, 240.0), (6.0, 120.0)]


def linear_tables(corner):
    """{(cell, related pin, timing_sense, edge): (slews s, loads F, delays s)} of the corner's linear view."""
    path = BUILD / f"cerise_{corner}_linear.lib"
    assert path.is_file(), f"{path} is missing: run `cerise characterise` first"
    library = parse_liberty(path.read_text())
    assert str(library["time_unit"]).strip('"') == "1ns" and library["capacitive_load_unit"] == [1.0, "pf"]
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                assert str(timing["timing_type"]) == "combinational" and timing["when"] is None, cell.args
                for edge in ("rise", "fall"):
                    for table in timing.get_groups(f"cell_{edge}"):
                        key = (cell.args[0], str(timing["related_pin"]).strip('"'), str(timing["timing_sense"]), edge)
                        assert key not in found, key
                        # Plain floats: a deck writes a slew with repr.
                        found[key] = ([float(value) * NS for value in table.get_array("index_1")[0]],
                                      [float(value) * PF for value in table.get_array("index_2")[0]],
                                      [[float(value) * NS for value in row] for row in table.get_array("values")])
    assert found, f"{path} holds no delay table"
    return found


@pytest.mark.parametrize("corner_name", ["ff_m40", "tt_27", "ss_125"])
def test_linear_view_against_ngspice_at_unseen_points(kit, runner, corner_name):
    """Every delay table of the linear view, at five points midway between table slews and loads, against fresh
    ngspice runs of every side state of the arc's sense (the slowest of them): within 5 % or 2 ps, whichever is larger.

    The specification's bound is on the worst point, so each point of each arc and edge is held to it.
    """
    corner = kitmod.corners()[corner_name]
    cells = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))
    tables = linear_tables(corner_name)
    jobs, wanted = [], []
    for (name, pin, sense, edge), (slews, loads, delays) in tables.items():
        cell = cells[name]
        states = [arc for arc in cell.arcs() if (arc.pin, arc.sense) == (pin, sense)]
        assert states, (name, pin, sense)
        in_edge = next(each for each in characterise.EDGES if states[0].out_edge(each) == edge)
        points = unseen_points(slews, loads)
        if corner_name in NAMED and NAMED[corner_name][:3] == (name, pin, edge):
            slew, load = NAMED[corner_name][3:]
            assert any(abs(slew - s) < 0.05 * PS and abs(load - c) < 0.005 * FF for s, c in points), (points, NAMED)
        runs = tuple((slew, (load,)) for slew, load in points)
        jobs += [characterise.delay_runs_job(kit, corner, cell, arc, in_edge, runs) for arc in states]
        wanted.append(((name, pin, sense, edge), [(slew, load, bilinear(slews, loads, delays, slew, load))
                                                  for slew, load in points], len(states)))
    results = iter(runner.run(jobs))
    lines, misses = [], []
    for (name, pin, sense, edge), points, count in wanted:
        # The default arc is the slowest side state of its sense: the fresh figure is the largest of them.
        fresh = [max(values) for values in zip(*[[measure.cross_delay(point["tin"], point["t50"]) for point in result["points"]]
                                                 for result in [next(results) for _ in range(count)]])]
        assert len(fresh) == len(points)
        for (slew, load, view), spice in zip(points, fresh):
            share = playback.normalised(view, spice)
            line = (f"{corner_name} {name} {pin} {sense} {edge} {slew / PS:.4g} ps {load / FF:.5g} fF: "
                    f"view {view / PS:.5g} ps, ngspice {spice / PS:.5g} ps, {100 * (view - spice) / spice:+.2f} %, "
                    f"{share:.3f} of the bound")
            lines.append(line)
            if share > 1:
                misses.append(line)
    print("\n".join(lines))
    assert not misses, f"{len(misses)} of {len(lines)} points past 5 % or 2 ps:\n" + "\n".join(misses)
