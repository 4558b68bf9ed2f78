import sys

import numpy as np

from cerise import characterise, kit as kitmod, logic
from cerise.spice import pool


def bilinear(slews, loads, table, slew, load):
    i = min(max(np.searchsorted(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, load) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def main():
    """The written tables, interpolated bilinearly at the middle of every interval, against fresh ngspice runs.

    It informed the choice of the slew and load axes. A default arc takes, at each point, the largest delay and
    the largest transition of its sense's side states, each on its own, so every state of the sense is run at
    each middle point. It prints, for each cell, corner, arc and output edge, the largest |table - ngspice| as a
    share of max(5 %, 2 ps), and how many middle points exceed half of that.
    Run: python scripts/probe_interpolation.py > reports/probe_interpolation.txt
    """
    kit = kitmod.kit()
    cells = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))
    print("corner cell pin sense edge kind worst_share_of_tolerance points_over_half")
    with pool.Pool(kit) as runner:
        for corner in kitmod.corners().values():
            for name in logic.built_cells():
                cell = cells[name]
                result = characterise.characterise_cell(runner.run, kit, corner, cell)
                slews, loads = np.array(result.slews), np.array(result.loads)
                middle_slews, middle_loads = (slews[:-1] + slews[1:]) / 2, tuple((loads[:-1] + loads[1:]) / 2)
                for group in (group for group in result.groups if not group.when):
                    # A default arc takes, at each point, the largest delay and the largest transition of its sense's states.
                    states = [arc for arc in cell.arcs() if (arc.pin, arc.sense) == (group.related, group.sense)]
                    for in_edge in characterise.EDGES:
                        edge = states[0].out_edge(in_edge)
                        runs = runner.run([characterise.delay_job(kit, corner, cell, arc, in_edge, slew, middle_loads)
                                           for arc in states for slew in middle_slews])
                        count = len(middle_slews)
                        by_state = [runs[k * count:(k + 1) * count] for k in range(len(states))]
                        for kind, table in (("delay", group.delay[edge]), ("slew", group.transition[edge])):
                            shares = []
                            for i, slew in enumerate(middle_slews):
                                for j, load in enumerate(middle_loads):
                                    points = [runs_of[i]["points"][j] for runs_of in by_state]
                                    if kind == "delay":
                                        seen = max(point["t50"] - point["tin"] for point in points)
                                    else:
                                        seen = max(abs(point["t80"] - point["t20"]) for point in points)
                                    written = bilinear(slews, loads, table, slew, load)
                                    shares.append(abs(written - seen) / max(0.05 * abs(seen), 2e-12))
                            print(corner.name, name, group.related, group.sense, edge, kind, f"{max(shares):.2f}", sum(s > 0.5 for s in shares),
                                  flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
