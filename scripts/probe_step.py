import sys
import time

from cerise import characterise, kit as kitmod, logic
from cerise.spice import pool
from cerise.units import PS

# Cell, pin, side state, corner, input edge, input slew (s) and the index of the load printed
POINTS = [("sg13g2_mux2_2", "S", {"A0": 1, "A1": 0}, "tt_27", "fall", 1750e-12, 0),
          ("sg13g2_xnor2_1", "B", {"A": 1}, "ff_m40", "fall", 420e-12, 1)]
# reltol and the largest .tran step (s)
SETTINGS = [(1e-4, 10e-12), (1e-5, 10e-12), (1e-6, 10e-12), (1e-4, 2e-12), (1e-4, 1e-12), (1e-6, 0.2e-12)]


def main():
    """The .tran step and reltol of the delay deck against a converged run, where a fast output follows a slow input.

    Two points that signoff's arcs check found off in a trial with three more cells: mux2_2 S to X rising
    (S falling, A0 = 1, A1 = 0) at 1750 ps and 1 fF, tt_27; xnor2_1 B to Y falling (A = 1) at 420 ps and
    2.196 fF, ff_m40. Prints the 20-80 % output time and the wall time of the run's 14 loads for each setting.
    Run: python scripts/probe_step.py > reports/probe_step.txt
    """
    kit = kitmod.kit()
    cells = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))
    print("cell reltol max_step_ps output_slew_ps seconds_for_14_loads")
    for name, pin, levels, corner, in_edge, slew, index in POINTS:
        cell = cells[name]
        arc = next(arc for arc in cell.arcs() if arc.pin == pin and arc.levels == levels)
        for reltol, step in SETTINGS:
            job = characterise.delay_job(kit, kitmod.corners()[corner], cell, arc, in_edge, slew, characterise.loads_for(cell),
                                         reltol=reltol, max_step=step)
            began = time.time()
            with pool.Pool(kit, workers=1, cache=False) as runner:
                (result,) = runner.run([job])
            point = result["points"][index]
            print(name, f"{reltol:g}", f"{min(slew / 20, step) / PS:g}", f"{abs(point['t80'] - point['t20']) / PS:.2f}", f"{time.time() - began:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
