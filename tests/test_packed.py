import pytest

from cerise import characterise, kit as kitmod, logic

SLEWS = (18.6e-12, 200e-12)  # s
LOADS = (1e-15, 50e-15)  # F


@pytest.fixture(scope="module")
def cells(kit):
    return logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))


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
