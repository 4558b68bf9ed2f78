import statistics
from pathlib import Path

import numpy as np

from .. import drivers, kit as kitmod, liberty, logic, pending

PENDING = "signoff/pending"


class KitBenchError(Exception):
    """A comparison that cannot be made: no driver model, no shipped table, nothing inside the ranges."""


# COMPARISON

def compare_group(driver, key, table):
    """(errors, model (Rd, d0), kit-fitted (Rd, d0)) of one group: corner x cell x arc x output edge.

    driver: a drivers.Driver; key: (pin, sense, edge); table: (slews s, loads F, delays s) of the kit.
    At each kit grid point inside the fit's load range and the driver's slew range, the model's
    d0 + Rd C (d0 and Rd interpolated linearly in slew) is set against the kit's delay: error =
    (model - kit) / kit, signed. The kit-fitted Rd and d0 are the same least squares on the kit's
    own table at the reference slew, over its loads inside the range.
    """
    slews, loads, values = table
    pin, sense, edge = key
    arc = next(arc for arc in driver.arcs if arc[:3] == key)
    low, high = driver.load_ranges[key]
    ours = np.asarray(arc[3])
    errors = []
    for i, slew in enumerate(slews):
        if not ours[0] * (1 - 1e-9) <= slew <= ours[-1] * (1 + 1e-9):
            continue
        rd, d0 = driver.model(pin, sense, edge, min(max(slew, ours[0]), ours[-1]))
        for j, load in enumerate(loads):
            if low * (1 - 1e-9) <= load <= high * (1 + 1e-9):
                errors.append((d0 + rd * load - values[i, j]) / values[i, j])
    if not errors:
        raise KitBenchError(f"{driver.cell} {key}: no kit grid point lies inside the fit's slews and loads")
    reference = int(np.argmin(np.abs(slews - driver.reference_slew)))
    inside = [j for j, load in enumerate(loads) if low * (1 - 1e-9) <= load <= high * (1 + 1e-9)]
    if len(inside) < 2:
        raise KitBenchError(f"{driver.cell} {key}: fewer than two kit loads inside the fit's range")
    kit_d0, kit_rd, _ = drivers.fit_float(loads[inside], values[reference, inside])
    return errors, driver.model(pin, sense, edge), (kit_rd, kit_d0)


# DRIVER FILES

def default_groups(cell):
    """(related pin, sense, output edge) of every default arc that the driver file of a built cell holds."""
    return {(arc.pin, arc.sense, arc.out_edge(edge)) for arc in cell.arcs() for edge in ("rise", "fall")}


def driver_models(corner_name, drivers_dir, cells_path=None, pending_path=PENDING, out=print):
    """The drivers.Driver of every driver file of the corner that holds arcs, in file order.

    A file of a cell that cells.toml marks built must hold every default arc of the cell, and every
    built cell must have a file; a file of a cell not built holds sink capacitances only and is left out.
    A cell or arc that the run left out of the library is passed over only while its own row (not a
    wildcard) stands on the pending list; each is printed.
    """
    cells = logic.load_cells(cells_path, ports=kitmod.netlist_ports(kitmod.kit().cell_spice))
    built = [name for name, cell in cells.items() if cell.built]
    files = sorted((Path(drivers_dir) / corner_name).glob("*.toml"))
    if not files:
        raise KitBenchError(f"no driver files in {drivers_dir}/{corner_name}; run `cerise characterise` first")
    models, seen = [], {}
    for file in files:
        driver = drivers.Driver(file)
        if driver.cell not in cells:
            raise KitBenchError(f"{file}: cell {driver.cell} is not in {cells_path or logic.CELLS}")
        if driver.cell in seen:
            raise KitBenchError(f"{file}: a second driver file of {driver.cell}, after {seen[driver.cell]}")
        seen[driver.cell] = file
        if driver.corner != corner_name:
            raise KitBenchError(f"{file}: a driver file of corner {driver.corner} in the folder of {corner_name}")
        if driver.cell in built and driver.left_out_cell:
            keys = (f"cerise:liberty:{driver.cell}/{corner_name}/present", f"cerise:liberty:{corner_name}/present")
            if not any(pending.listed(key, pending_path) for key in keys):
                raise KitBenchError(f"{file}: {driver.cell} was left out ({driver.left_out_cell}) but {keys[0]} is not "
                                    f"on {pending_path}")
            out(f"# left out of the library and listed: {driver.cell}: {driver.left_out_cell}")
            continue
        if driver.cell in built:
            for (pin, sense), error in driver.left_out.items():
                key = f"brief:arc:{driver.cell}/{pin}/{sense}/{corner_name}"
                if not pending.listed(key, pending_path):
                    raise KitBenchError(f"{file}: arc {pin} {sense} was left out ({error}) but {key} is not on {pending_path}")
                out(f"# left out of the library and listed: {driver.cell} {pin} {sense}: {error}")
            if not driver.arcs:
                raise KitBenchError(f"{file}: {driver.cell} is built but its driver file holds no arc")
            held = {arc[:3] for arc in driver.arcs} | {(pin, sense, edge) for pin, sense in driver.left_out
                                                        for edge in ("rise", "fall")}
            lacking = sorted(default_groups(cells[driver.cell]) - held)
            if lacking:
                raise KitBenchError(f"{file}: {driver.cell} has no driver model of arc {' '.join(lacking[0])}")
        if driver.arcs:
            models.append(driver)
    lacking = [name for name in built if name not in seen]
    if lacking:
        raise KitBenchError(f"no driver file of built cell {lacking[0]} in {drivers_dir}/{corner_name}")
    return models


# BENCH

def bench(corner_name, drivers_dir="build/drivers", out=print, cells_path=None, pending_path=PENDING):
    """Print every group's figures and the gated worst_median_pct. Returns the worst median in %.

    A group's figure is its median |error|; the gated figure is the worst group's. A driver file that
    lacks a default arc of a built cell fails the bench, so that no group drops out of it.
    """
    corner = kitmod.corner(corner_name)
    models = driver_models(corner_name, drivers_dir, cells_path, pending_path, out)
    kit = kitmod.kit()
    path = kitmod.kit_liberty(kit, corner)
    shipped = liberty.KitLibrary(path)
    out(f"# kit bench at {corner_name} against {path.name}; delay thresholds 50 %, slews scaled by {shipped.slew_scale:g}")
    medians = {}
    for driver in models:
        tables = shipped.delay_tables(driver.cell)
        for key in dict.fromkeys(arc[:3] for arc in driver.arcs):
            if key not in tables:
                raise KitBenchError(f"the kit has no default arc {key} of {driver.cell}")
            errors, (rd, d0), (kit_rd, kit_d0) = compare_group(driver, key, tables[key])
            name = "_".join([driver.cell, *key])
            medians[name] = 100 * statistics.median(abs(error) for error in errors)
            signed = 100 * statistics.median(errors)
            out(f"# group {name}: {len(errors)} points, median signed {signed:+.2f} %; at the reference slew "
                f"Rd {rd / 1e3:.4g} kohm and d0 {d0 * 1e12:.4g} ps; kit-fitted Rd {kit_rd / 1e3:.4g} kohm and d0 {kit_d0 * 1e12:.4g} ps")
            out(f"median_pct_{name} = {medians[name]:.4f}")
    if not medians:
        raise KitBenchError(f"no driver file in {drivers_dir}/{corner_name} holds a driver model")
    worst = max(medians, key=medians.get)
    out(f"# worst group: {worst}")
    out(f"worst_median_pct = {medians[worst]:.4f}")
    return medians[worst]
