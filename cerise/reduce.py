import csv
from pathlib import Path

from . import cases as casesmod, drivers, logic
from .formats import spef
from .model import math as mathmod, tree
from .units import PS

COLUMNS = ["case", "class", "corner", "net", "sink", "cell", "edge", "wire_elmore_ps", "stage_elmore_ps", "note"]


def driver_arc(cell, pin):
    """(pin, sense) of the arc that a case's driver uses: its side state keeps the output following the pin."""
    side = casesmod.driver_side(cell, pin)
    arc = next(arc for arc in cell.arcs() if arc.pin == pin and arc.levels == side)
    return pin, arc.sense


def elmore_rows(recipe, spef_path, corner, driver_files, cells):
    """The table rows of one case at one corner. An edge is the net's: `rise` is a rising net."""
    read = spef.read(spef_path)
    driver_cell, driver_pin = recipe["driver"]
    pin, sense = driver_arc(cells[driver_cell], driver_pin)
    rows = []
    for edge in ("rise", "fall"):
        # Driver models and sink caps of the edge
        missing = []

        def model(cell, out_pin, edge=edge):
            # The repeater, sg13g2_buf_8, is positive unate: the net after it moves with the net before it.
            wanted = (pin, sense) if cell == driver_cell and out_pin == cells[driver_cell].output else (casesmod.REPEATER[1], "positive_unate")
            try:
                return driver_files[cell].model(*wanted, edge)
            except drivers.FitError:
                missing.append(cell)
                return 0.0, 0.0

        def cap(cell, sink_pin, edge=edge):
            return driver_files[cell].cap(sink_pin, edge)

        # Elmore of every sink
        roots, built, _ = spef.build_trees(read, model, cap)
        numbers = mathmod.FloatMath()
        for net_name, root in roots.items():
            found = tree.analyse(root, numbers)
            for sink, (stage, wire) in found.items():
                net = next(name for name, node in built.items() if tree.stage_path(sink)[0] is node)
                name = sink.name if isinstance(sink, tree.InPin) else f"{sink.name}:{casesmod.REPEATER[1]}"
                cell = read.nets[net].pins[name][1]
                note = f"no driver model of {', '.join(sorted(set(missing)))} at {corner}" if missing else ""
                rows.append([recipe["name"], recipe["class"], corner, net, name, cell, edge, f"{wire / PS:.6g}",
                             "" if missing else f"{stage / PS:.6g}", note])
    return rows


def characterise_ports(cell_spice=None):
    """The port order of the kit's cells, from its netlist."""
    from . import kit as kitmod
    return kitmod.netlist_ports(Path(cell_spice) if cell_spice else kitmod.kit().cell_spice)


def reduce_all(recipes_path, cases_dir, drivers_dir, corners, out_dir, cell_spice):
    """Write out_dir/<corner>/<case>.elmore.csv for every case and corner. Returns the files written."""
    from . import kit as kitmod
    # Every corner known before anything is written
    for corner in corners:
        kitmod.corner(corner)
    cells = logic.load_cells(ports=characterise_ports(cell_spice))
    written = []
    for corner in corners:
        files = {path.stem: drivers.Driver(path) for path in sorted(Path(drivers_dir, corner).glob("*.toml"))}
        lacking = sorted(set(cells) - set(files))
        if lacking:
            raise drivers.FitError(f"no driver file of {lacking[0]} at {corner} in {drivers_dir}; run `cerise characterise` first")
        folder = Path(out_dir) / corner
        folder.mkdir(parents=True, exist_ok=True)
        for recipe in casesmod.read_recipes(recipes_path):
            rows = elmore_rows(recipe, Path(cases_dir) / f"{recipe['name']}.spef", corner, files, cells)
            path = folder / f"{recipe['name']}.elmore.csv"
            with open(path, "w", newline="") as stream:
                writer = csv.writer(stream)
                writer.writerow(COLUMNS)
                writer.writerows(rows)
            written.append(path)
    return written
