import sys

from cerise import characterise, kit as kitmod, logic
from cerise.spice import pool
from cerise.units import PS


def main(corner_name="tt_27"):
    """Second review of the plan, case 1: mux2_2 S to X and xnor2_1 A to Y, one arc for each sense.

    Prints the default arc's delay of each sense at the table's fast and slow corners, light load.
    Run: python scripts/probe_senses.py > reports/probe_senses.txt
    """
    kit = kitmod.kit()
    corner = kitmod.corners()[corner_name]
    cells = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))
    print(f"corner {corner_name}; delays in ps at 1 fF; slews 18.6 ps and 2507.4 ps")
    with pool.Pool(kit) as runner:
        for name, pin in (("sg13g2_mux2_2", "S"), ("sg13g2_xnor2_1", "A")):
            result = characterise.characterise_cell(runner.run, kit, corner, cells[name])
            for group in result.groups:
                if group.related == pin and not group.when:
                    for edge, table in group.delay.items():
                        print(name, pin, group.sense, f"output {edge}", f"{table[0, 0] / PS:.1f}", f"{table[-1, 0] / PS:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
