import pytest

from cerise import characterise, kit as kitmod, logic

SLEWS = (18.6e-12, 200e-12)  # s
LOADS = (1e-15, 50e-15)  # F


@pytest.fixture(scope="module")
def cells(kit):
    return logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))


@pytest.mark.parametrize("name", logic.built_cells())
def test_each_cells_packed_deck_at_the_grid_corners(kit, runner, cells, name):
    """Each built cell's first arc, rising input, at the grid's first and last slews and loads: every figure of the
    packed process equals that of a process a slew (ss_125, the slowest corner)."""
    corner, cell = kitmod.corner("ss_125"), cells[name]
    slews, loads = characterise.slews_for(cell), characterise.loads_for(cell)
    corners = ((slews[0], (loads[0], loads[-1])), (slews[-1], (loads[0], loads[-1])))
    arc = cell.arcs()[0]
    packed = characterise.delay_runs_job(kit, corner, cell, arc, "rise", corners)
    singles = [characterise.delay_job(kit, corner, cell, arc, "rise", slew, chosen) for slew, chosen in corners]
    whole, *parts = runner.run([packed, *singles])
    assert whole["points"] == [point for part in parts for point in part["points"]]


def test_packed_delay_deck_prints_what_one_process_a_slew_prints(kit, runner, cells):
    """nand2b_2 B falling, 2 slews x 2 loads: every figure of the packed process equals that of a process a slew."""
    corner, cell = kitmod.corner("tt_27"), cells["sg13g2_nand2b_2"]
    arc = next(arc for arc in cell.arcs() if arc.pin == "B")
    packed = characterise.delay_runs_job(kit, corner, cell, arc, "fall", tuple((slew, LOADS) for slew in SLEWS))
    singles = [characterise.delay_job(kit, corner, cell, arc, "fall", slew, LOADS) for slew in SLEWS]
    assert len(set(job.deck for job in (packed, *singles))) == 3
    whole, *parts = runner.run([packed, *singles])
    assert whole["points"] == [point for part in parts for point in part["points"]]
    assert len(whole["points"]) == 4


def test_packed_enable_deck_prints_what_one_process_a_slew_prints(kit, runner, cells):
    corner, cell = kitmod.corner("tt_27"), cells["sg13g2_ebufn_2"]
    arc = next(arc for arc in cell.three_state_arcs() if arc.kind == "three_state_enable")
    packed = characterise.three_state_runs_job(kit, corner, cell, arc, tuple((slew, LOADS) for slew in SLEWS))
    singles = [characterise.three_state_job(kit, corner, cell, arc, slew, LOADS) for slew in SLEWS]
    whole, *parts = runner.run([packed, *singles])
    assert whole["points"] == [point for part in parts for point in part["points"]]


def test_packed_timing_cap_deck_prints_what_one_process_a_slew_prints(kit, runner, cells):
    """ebufn_2 Z, whose currents at rest moved in their seventh digit when the sources were altered in place."""
    corner, cell = kitmod.corner("tt_27"), cells["sg13g2_ebufn_2"]
    packed = characterise.timing_cap_job(kit, corner, cell, "Z", characterise.LIGHTEST, SLEWS + (2000e-12,))
    singles = [characterise.timing_cap_job(kit, corner, cell, "Z", characterise.LIGHTEST, (slew,))
               for slew in SLEWS + (2000e-12,)]
    whole, *parts = runner.run([packed, *singles])
    assert whole["points"] == [point for part in parts for point in part["points"]]


def test_sample_runs_hold_each_slews_own_loads(kit, cells):
    """The side-state samples of one arc and edge: one process, each sample slew with its own loads, in order."""
    cell = cells["sg13g2_a221oi_1"]
    slews, loads = characterise.slews_for(cell), characterise.loads_for(cell)
    points = characterise.sample_points(slews, loads)
    runs = tuple((slews[at], tuple(loads[l] for s, l in points if s == at)) for at in sorted({s for s, _ in points}))
    job = characterise.delay_runs_job(kit, kitmod.corner("tt_27"), cell, cell.arcs()[0], "rise", runs)
    assert job.points == tuple(characterise.point_label(slews[s], loads[l]) for s, l in sorted(points))
    assert job.deck.count("\n  tran ") == 3 and job.deck.count("alter @vin[pwl]") == 3


def test_packed_release_deck_prints_what_one_process_a_slew_prints(kit, runner, cells):
    corner, cell = kitmod.corner("tt_27"), cells["sg13g2_ebufn_2"]
    slews = SLEWS + (2000e-12,)
    for arc in (arc for arc in cell.three_state_arcs() if arc.kind == "three_state_disable"):
        packed = characterise.release_job(kit, corner, cell, arc, slews)
        singles = [characterise.release_job(kit, corner, cell, arc, (slew,)) for slew in slews]
        whole, *parts = runner.run([packed, *singles])
        assert whole["points"] == [point for part in parts for point in part["points"]]
