import sys

import numpy as np

from cerise import characterise, kit as kitmod, logic
from cerise.spice import pool
from cerise.units import PS


def main(corner_name="tt_27"):
    """Second review of the plan, case 2: one straight line d(C) = d0 + Rd C at a slow input slew.

    For a221oi_1, each pin in its sink state, both input edges: 31 loads evenly over 1-300 fF, a
    least-squares line over them, and its error at 10 fF against ngspice, at 96.6 ps and 2507.4 ps.
    Run: python scripts/probe_slow_slew.py > reports/probe_slow_slew.txt
    """
    kit = kitmod.kit()
    corner = kitmod.corners()[corner_name]
    cell = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))["sg13g2_a221oi_1"]
    loads = tuple(np.linspace(1e-15, 300e-15, 31))
    print(f"corner {corner_name}; line over 1-300 fF, error at 10 fF as (line - ngspice) / ngspice")
    with pool.Pool(kit) as runner:
        for arc in cell.arcs():
            if arc.levels != cell.pins[arc.pin]["sink"]:
                continue
            for in_edge in characterise.EDGES:
                words = []
                for slew in (96.6e-12, 2507.4e-12):
                    (run,) = runner.run([characterise.delay_job(kit, corner, cell, arc, in_edge, slew, loads)])
                    delays = np.array([point["t50"] - point["tin"] for point in run["points"]])
                    slope, start = np.polyfit(loads, delays, 1)
                    seen = np.interp(10e-15, loads, delays)
                    words.append(f"slew {slew / PS:.1f} ps: {100 * ((slope * 10e-15 + start) / seen - 1):+.0f} %")
                print(arc.pin, f"input {in_edge}", "; ".join(words))
    return 0


if __name__ == "__main__":
    sys.exit(main())
