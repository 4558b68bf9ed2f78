import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from cerise import kit as kitmod, logic, outputs
from cerise.model.moments import Pi
from cerise.prove import thevenin
from cerise.spice import measure, pool
from cerise.units import FF, PS

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "results"
VDD = 1.2  # V
LN2, LN4 = math.log(2), math.log(4)


def crossing(times, volts, level):
    """The first time (s) that volts pass level, interpolated linearly between samples; failing if they never do."""
    above = volts >= level if volts[-1] > volts[0] else volts <= level
    assert above.any() and not above[0], f"the waveform never crosses {level} V"
    after = int(np.argmax(above))
    before = after - 1
    return times[before] + (times[after] - times[before]) * (level - volts[before]) / (volts[after] - volts[before])


def figures(times, volts):
    """(50 % crossing, 20-80 % time) in s of a sampled edge."""
    return crossing(times, volts, 0.5 * VDD), abs(crossing(times, volts, 0.8 * VDD) - crossing(times, volts, 0.2 * VDD))


def grid(source, tau, count=2_000_001):
    """Times (s) from just before the source's start to 20 time constants past its end."""
    return np.linspace(source.start - 1 * PS, source.start + source.duration + 20 * tau, count)


def pi_by_steps(source, pi, times):
    """(v_near, v_far) of the pi by classical Runge-Kutta on the 2 x 2 system, the source sampled at each stage."""
    a, c, d = 1 / (source.resistance * pi.near), 1 / (pi.resistance * pi.near), 1 / (pi.resistance * pi.far)
    matrix, drive = np.array([[-(a + c), c], [d, -d]]), np.array([a, 0.0])
    low, high = (0.0, VDD) if source.rising else (VDD, 0.0)

    def slope(time, state):
        share = min(max((time - source.start) / source.duration, 0.0), 1.0)
        return matrix @ state + drive * (low + (high - low) * share)

    state, found = np.array([low, low]), []
    for time, step in zip(times, np.diff(times, append=times[-1])):
        found.append(state)
        k1 = slope(time, state)
        k2 = slope(time + step / 2, state + step / 2 * k1)
        k3 = slope(time + step / 2, state + step / 2 * k2)
        k4 = slope(time + step, state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return np.array(found).T


# CLOSED FORMS

@pytest.mark.parametrize("rising", [True, False])
def test_a_step_through_r_into_c(rising):
    """A step through R into C crosses 50 % at R C ln 2 and has a 20-80 % time of R C ln 4."""
    resistance, load = 2e3, 30 * FF
    step = thevenin.Source(0.0, 0.0, resistance, rising)
    times = grid(step, resistance * load)
    delay, transition = figures(times, thevenin.lumped_response(step, load, times, VDD))
    assert delay == pytest.approx(resistance * load * LN2, rel=1e-6, abs=0)
    assert transition == pytest.approx(resistance * load * LN4, rel=1e-6, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_a_ramp_with_no_resistance_is_the_ramp(rising):
    ramp = thevenin.Source(-20 * PS, 100 * PS, 0.0, rising)
    times = np.linspace(-50 * PS, 150 * PS, 4001)
    share = np.clip((times + 20 * PS) / (100 * PS), 0, 1)
    wanted = VDD * share if rising else VDD * (1 - share)
    assert np.max(np.abs(thevenin.lumped_response(ramp, 50 * FF, times, VDD) - wanted)) < 1e-12


@pytest.mark.parametrize("match", ["output", "source"])
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("delay, transition, resistance, load", [
    (100 * PS, 80 * PS, 1e3, 20 * FF),  # a ramp of about a time constant
    (-30 * PS, 600 * PS, 300.0, 100 * FF),  # a slow ramp; a negative delay, as under a slow input
    (50 * PS, 2000 * PS, 5e3, 1 * FF),  # a ramp much longer than the pole
    (20 * PS, LN4 * 30 * PS * (1 + 1e-4), 1e3, 30 * FF),  # just above the step
])
def test_solve_source_round_trips(delay, transition, resistance, load, rising, match):
    """The solved source, measured on its own closed-form output: 50 % at the delay; the output's (or the ramp's)
    20-80 % time is the transition, each within 1e-6."""
    source = thevenin.solve_source(delay, transition, resistance, load, VDD, rising, match)
    assert (source.resistance, source.rising) == (resistance, rising)
    times = grid(source, resistance * load)
    found_delay, found_transition = figures(times, thevenin.lumped_response(source, load, times, VDD))
    assert found_delay == pytest.approx(delay, rel=1e-6, abs=0)
    if match == "output":
        assert found_transition == pytest.approx(transition, rel=1e-6, abs=0)
    else:
        assert source.duration == pytest.approx(transition / 0.6, rel=1e-12, abs=0)


def test_a_transition_just_below_the_step_fails_and_just_above_solves():
    resistance, load = 1.5e3, 40 * FF
    least = LN4 * resistance * load
    with pytest.raises(thevenin.TheveninError, match=r"below ln 4 R C"):
        thevenin.solve_source(50 * PS, least * (1 - 1e-8), resistance, load, VDD, True)
    # Within the slack of 1e-9 it is the step
    assert thevenin.solve_source(50 * PS, least * (1 - 1e-10), resistance, load, VDD, True).duration == 0
    above = thevenin.solve_source(50 * PS, least * (1 + 1e-6), resistance, load, VDD, True)
    times = grid(above, resistance * load)
    assert above.duration > 0
    assert figures(times, thevenin.lumped_response(above, load, times, VDD))[1] == pytest.approx(least * (1 + 1e-6),
                                                                                                  rel=1e-7, abs=0)


@pytest.mark.parametrize("values, says", [
    ((math.nan, 80 * PS, 1e3, 20 * FF), "delay"),
    ((50 * PS, math.inf, 1e3, 20 * FF), "transition"),
    ((50 * PS, 80 * PS, -1.0, 20 * FF), "resistance"),
    ((50 * PS, 80 * PS, 1e3, -1 * FF), "load"),
    ((50 * PS, -1 * PS, 1e3, 20 * FF), "transition"),
    ((50 * PS, 80 * PS, "1k", 20 * FF), "resistance"),
])
def test_a_garbled_input_fails(values, says):
    with pytest.raises(thevenin.TheveninError, match=says):
        thevenin.solve_source(*values, VDD, True)


def test_a_garbled_edge_or_match_fails():
    with pytest.raises(thevenin.TheveninError, match="rising"):
        thevenin.solve_source(50 * PS, 80 * PS, 1e3, 20 * FF, VDD, "rise")
    with pytest.raises(thevenin.TheveninError, match="match"):
        thevenin.solve_source(50 * PS, 80 * PS, 1e3, 20 * FF, VDD, True, match="input")
    with pytest.raises(thevenin.TheveninError, match="vdd"):
        thevenin.solve_source(50 * PS, 80 * PS, 1e3, 20 * FF, 0.0, True)


# PI RESPONSE

PI = Pi(6 * FF, 700.0, 20 * FF)


@pytest.mark.parametrize("rising", [True, False])
def test_the_pi_response_is_the_system_stepped_finely(rising):
    """The eigen-decomposed pi against Runge-Kutta on the same 2 x 2 system, 0.1 ps steps (the ramp's corners on
    steps, the fast time constant 2.1 ps): within 1 uV."""
    source = thevenin.Source(10 * PS, 50 * PS, 800.0, rising)
    times = np.linspace(0.0, 600 * PS, 6001)
    near, far = thevenin.pi_response(source, PI, times, VDD)
    stepped_near, stepped_far = pi_by_steps(source, PI, times)
    assert np.max(np.abs(near - stepped_near)) < 1e-6 and np.max(np.abs(far - stepped_far)) < 1e-6


@pytest.mark.parametrize("pi", [Pi(26 * FF, 0.0, 0.0, lumped=True), Pi(26 * FF, 0.0, 0.0), Pi(6 * FF, 0.0, 20 * FF),
                                Pi(26 * FF, 700.0, 0.0), Pi(6 * FF, 700.0, 20 * FF, lumped=True)])
def test_a_lumped_pi_is_the_lumped_response(pi):
    source = thevenin.Source(10 * PS, 50 * PS, 800.0, True)
    times = np.linspace(0.0, 600 * PS, 6001)
    lumped = thevenin.lumped_response(source, 26 * FF, times, VDD)
    for volts in thevenin.pi_response(source, pi, times, VDD):
        assert np.max(np.abs(volts - lumped)) < 1e-12


def test_a_pi_behind_no_resistance_or_with_no_near_capacitance():
    """No source resistance: the driving point is the ramp and the far node a pole of R C_far. No C_near: the source
    sees R_s + R into C_far, and the driving point divides between the source and the far node."""
    times = np.linspace(0.0, 600 * PS, 6001)
    bare = thevenin.Source(10 * PS, 50 * PS, 0.0, True)
    near, far = thevenin.pi_response(bare, PI, times, VDD)
    assert np.max(np.abs(near - thevenin.lumped_response(bare, 0.0, times, VDD))) < 1e-12
    behind = dataclasses.replace(bare, resistance=700.0)
    assert np.max(np.abs(far - thevenin.lumped_response(behind, 20 * FF, times, VDD))) < 1e-12
    source = thevenin.Source(10 * PS, 50 * PS, 800.0, True)
    near, far = thevenin.pi_response(source, Pi(0.0, 700.0, 20 * FF), times, VDD)
    in_series = dataclasses.replace(source, resistance=1500.0)
    assert np.max(np.abs(far - thevenin.lumped_response(in_series, 20 * FF, times, VDD))) < 1e-12
    ramp = thevenin.lumped_response(bare, 0.0, times, VDD)
    assert np.max(np.abs(near - (ramp + (far - ramp) * 800.0 / 1500.0))) < 1e-12


@pytest.mark.parametrize("rising", [True, False])
def test_charge_to_half_of_a_lumped_c_is_c_vdd_over_2(rising):
    source = thevenin.Source(10 * PS, 50 * PS, 800.0, rising)
    for pi in (Pi(26 * FF, 0.0, 0.0, lumped=True), Pi(26 * FF, 700.0, 0.0)):
        assert thevenin.charge_to_half(source, pi, VDD) == pytest.approx(26 * FF * VDD / 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_charge_to_half_of_a_pi_is_the_far_node_at_the_near_crossing(rising):
    """C_near vdd / 2 plus C_far times the far node's swing where the near node crosses 50 %, on a fine grid."""
    source = thevenin.Source(10 * PS, 50 * PS, 800.0, rising)
    times = np.linspace(0.0, 600 * PS, 600001)
    near, far = thevenin.pi_response(source, PI, times, VDD)
    half = crossing(times, near, 0.5 * VDD)
    swing = np.interp(half, times, far if rising else VDD - far)
    charge = thevenin.charge_to_half(source, PI, VDD)
    assert charge == pytest.approx(PI.near * VDD / 2 + PI.far * swing, rel=1e-6, abs=0)
    assert PI.near * VDD / 2 < charge < (PI.near + PI.far) * VDD / 2


# EFFECTIVE CAPACITANCE

def linear_driver(intrinsic=20 * PS, resistance=800.0, transition=30 * PS):
    """driver(C) of a cell whose delay is intrinsic + R C ln 2 and transition transition + 2 R C ln 2 (s, ohm)."""
    return lambda load: (intrinsic + resistance * load * LN2, transition + 2 * resistance * load * LN2, resistance)


def test_c_eff_of_a_pi_with_no_far_capacitance_is_c_near():
    value, source = thevenin.effective_capacitance(Pi(26 * FF, 700.0, 0.0), linear_driver(), VDD, True, 1 * FF)
    assert value == 26 * FF
    assert source == thevenin.solve_source(*linear_driver()(26 * FF), 26 * FF, VDD, True)


def test_a_lumped_pi_lighter_than_the_table_fails():
    with pytest.raises(thevenin.TheveninError, match="first table load"):
        thevenin.effective_capacitance(Pi(0.5 * FF, 0.0, 0.0, lumped=True), linear_driver(), VDD, True, 1 * FF)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("match", ["output", "source"])
def test_c_eff_lies_between_c_near_and_y1(rising, match):
    value, source = thevenin.effective_capacitance(PI, linear_driver(), VDD, rising, 1 * FF, match)
    assert PI.near < value < PI.near + PI.far
    assert source.rising is rising
    # The charge balance holds at the answer
    assert thevenin.charge_to_half(source, PI, VDD) == pytest.approx(value * VDD / 2, rel=1e-6, abs=0)


@pytest.mark.parametrize("near, lowest", [(6 * FF, 1 * FF), (1 * FF, 6 * FF)])
def test_the_bracket_starts_at_the_greater_of_c_near_and_the_first_load(near, lowest):
    """Both orders: the bisection never tries a load below either; it records each trial load."""
    tried = []

    def driver(load):
        tried.append(load)
        return linear_driver(resistance=300.0)(load)

    pi = Pi(near, 100.0, 20 * FF)
    value, _ = thevenin.effective_capacitance(pi, driver, VDD, True, lowest)
    assert min(tried) == max(near, lowest) and max(tried) == near + 20 * FF
    assert max(near, lowest) < value < near + 20 * FF


def test_a_bracket_with_no_sign_change_fails():
    """A strongly shielded far capacitor and a first table load just under y1: the pi draws less than that load's
    charge at every trial load."""
    pi = Pi(1 * FF, 20e3, 10 * FF)
    with pytest.raises(thevenin.TheveninError, match=r"no sign change .* \[1e-14, 1.1e-14\] F"):
        thevenin.effective_capacitance(pi, linear_driver(), VDD, True, 10 * FF)


def test_no_convergence_in_the_step_count_fails():
    with pytest.raises(thevenin.TheveninError, match="did not converge in 3 steps"):
        thevenin.effective_capacitance(PI, linear_driver(), VDD, True, 1 * FF, steps=3)
    value, _ = thevenin.effective_capacitance(PI, linear_driver(), VDD, True, 1 * FF, steps=40)
    assert PI.near < value < PI.near + PI.far


@pytest.mark.parametrize("driver, says", [
    (lambda load: (math.nan, 50 * PS, 800.0), "delay"),
    (lambda load: (20 * PS, 50 * PS, -800.0), "resistance"),
    (lambda load: (20 * PS, 1 * PS, 800.0), "below ln 4 R C"),  # the table's transition below what R alone gives
    (lambda load: (20 * PS, 50 * PS), "gives no"),
])
def test_a_garbled_driver_fails(driver, says):
    with pytest.raises(thevenin.TheveninError, match=says):
        thevenin.effective_capacitance(PI, driver, VDD, True, 1 * FF)


@pytest.mark.parametrize("pi, lowest, says", [(Pi(-1 * FF, 700.0, 20 * FF), 1 * FF, "near capacitance"),
                                              (Pi(6 * FF, math.nan, 20 * FF), 1 * FF, "pi resistance"),
                                              (PI, 0.0, "lowest load")])
def test_a_garbled_pi_or_first_load_fails(pi, lowest, says):
    with pytest.raises(thevenin.TheveninError, match=says):
        thevenin.effective_capacitance(pi, linear_driver(), VDD, True, lowest)


# REDUCED DECK

def deck_lines(job, prefix):
    return [line for line in job.deck.splitlines() if line.split()[:1] and line.split()[0].startswith(prefix)]


def test_the_deck_of_a_lumped_pi_has_no_far_branch_and_a_bare_source_no_resistor():
    job, names = thevenin.reduced_job(thevenin.Source(0.0, 50 * PS, 0.0, True), Pi(26 * FF, 0.0, 0.0, lumped=True),
                                      [("u1/A", 0.0)], VDD, 100 * PS, 1e-9)
    assert deck_lines(job, "rpi") == [] and deck_lines(job, "cfar") == [] and deck_lines(job, "rsource") == []
    assert deck_lines(job, "vsource") == ["vsource near 0 pwl(0.0 0.0 1e-10 0.0 1.5e-10 1.2)"]
    # A sink of no wire follows the driving point through its buffer, with no capacitor of 0 F
    assert deck_lines(job, "csink") == [] and ".meas tran sink0_t50 when v(buffer0)={0.5*vdd} rise=1" in job.deck


def test_the_deck_names_every_figure_once_and_needs_them_all():
    source = thevenin.Source(-20 * PS, 50 * PS, 800.0, False)
    sinks = [("u1/A", 10 * PS), ("u2/B", 0.0), ("u3/C", 5 * PS)]
    job, names = thevenin.reduced_job(source, PI, sinks, VDD, 100 * PS, 1e-9, waveform=[(0.0, VDD), (1e-10, 0.0)])
    assert set(job.needs) == set(names) and len(job.needs) == 3 + 3 * 3 + 3
    assert all(re.fullmatch(r"[a-z][a-z0-9_]*", figure) for figure in names)
    assert sorted(names.values(), key=str) == sorted(
        [(None, "t20"), (None, "t50"), (None, "t80")] + [(sink, what) for sink, _ in sinks
                                                          for what in ("t20", "t50", "t80", "part_t50")], key=str)
    assert all(line.endswith(" fall=1") for line in job.deck.splitlines() if line.startswith(".meas"))
    assert "vwave wave 0 pwl(0.0 1.2 1e-10 1.2 2e-10 0.0)" in job.deck


@pytest.mark.parametrize("duration, tau, fastest", [(10 * PS, 200 * PS, 10 * PS), (200 * PS, 10 * PS, 10 * PS)])
def test_the_step_bound_is_the_fastest_ramp_or_pole_over_20(duration, tau, fastest):
    """Both orders: a ramp faster than the sink's pole, and a pole faster than the ramp (no source resistance)."""
    source = thevenin.Source(0.0, duration, 0.0, True)
    job, _ = thevenin.reduced_job(source, Pi(1 * FF, 0.0, 0.0, lumped=True), [("u1/A", tau)], VDD, 10 * PS, 1e-6)
    (tran,) = [line.split() for line in job.deck.splitlines() if line.startswith("tran ")]
    assert float(tran[-1]) == pytest.approx(fastest / 20, rel=1e-5, abs=0)


@pytest.mark.parametrize("tau, bound", [(9 * PS, 10 * PS / 20), (11 * PS, 11 * PS / 20)])
def test_the_step_bound_takes_a_pole_as_ten_picoseconds_at_least(tau, bound):
    """Just below the 10 ps floor the bound is 10 ps / 20; just above, the pole's own over 20."""
    source = thevenin.Source(0.0, 100 * PS, 0.0, True)
    job, _ = thevenin.reduced_job(source, Pi(1 * FF, 0.0, 0.0, lumped=True), [("u1/A", tau)], VDD, 10 * PS, 1e-6)
    (tran,) = [line.split() for line in job.deck.splitlines() if line.startswith("tran ")]
    assert float(tran[-1]) == pytest.approx(bound, rel=1e-5, abs=0)


@pytest.mark.parametrize("change, says", [
    (dict(tref=10 * PS), "tref"),
    (dict(waveform=[(-200 * PS, 0.0), (0.0, VDD)]), "waveform"),
    (dict(waveform=[(0.0, 0.0), (0.0, VDD)]), "waveform"),
    (dict(waveform=[(0.0, math.nan)]), "waveform volts"),
    (dict(sinks=[("u1/A", -1 * PS)]), "sink u1/A tau"),
    (dict(sinks=[("u1/A", 1 * PS), ("u1/A", 2 * PS)]), "unique"),
    (dict(sinks=[(None, 1 * PS)]), "unique"),
])
def test_a_garbled_deck_input_fails(change, says):
    values = dict(source=thevenin.Source(-20 * PS, 50 * PS, 800.0, True), pi=PI, sinks=[("u1/A", 1 * PS)], vdd=VDD,
                  tref=100 * PS, tstop=1e-9)
    with pytest.raises(thevenin.TheveninError, match=says):
        thevenin.reduced_job(**(values | change))


# NGSPICE ONE-POINT CHECKS

CORNER, CELL, PIN, EDGE = "tt_27", "sg13g2_buf_8", "A", "rise"
SLEW, LOAD = 170 * PS, 70 * FF  # off the grid: between 140 and 200 ps, and 48.98 and 96.96 fF


def interpolate(axis, value):
    """(index, share): value lies share of the way from axis[index] to axis[index + 1]; failing outside the axis."""
    assert axis[0] <= value <= axis[-1], f"{value:.6g} lies outside the table's {axis[0]:.6g} to {axis[-1]:.6g}"
    index = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def bilinear(slews, loads, table, slew, load):
    """The table (slews x loads) at (slew, load), linear in each axis between its four points."""
    row, down = interpolate(slews, slew)
    column, across = interpolate(loads, load)
    low = (1 - across) * table[row, column] + across * table[row, column + 1]
    high = (1 - across) * table[row + 1, column] + across * table[row + 1, column + 1]
    return (1 - down) * low + down * high


def nldm(group, slews, loads, edge):
    """driver(C) -> (delay s, transition s, resistance ohm) at SLEW: bilinear lookups, and the slope of delay
    between the two table loads around C."""
    delay, transition = group.delay[edge], group.transition[edge]

    def driver(load):
        column, _ = interpolate(loads, load)
        below, above = (bilinear(slews, loads, delay, SLEW, loads[at]) for at in (column, column + 1))
        return (bilinear(slews, loads, delay, SLEW, load), bilinear(slews, loads, transition, SLEW, load),
                (above - below) / (loads[column + 1] - loads[column]))
    return driver


def stored_group():
    """(slews, loads, default group) of CELL's PIN at CORNER from build/results; failing when it is not there."""
    path = RESULTS / CORNER / f"{CELL}.json"
    assert path.is_file(), f"no {path.relative_to(ROOT)}: run `cerise characterise` first"
    kit = kitmod.kit()
    cell = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))[CELL]
    result = outputs.load(RESULTS, CORNER, cell)
    assert result is not None and not isinstance(result, outputs.LeftOut), f"{CELL} has no result at {CORNER}"
    (group,) = [group for group in result.groups
                if (group.related, group.when, group.timing_type) == (PIN, "", "combinational")]
    assert SLEW not in result.slews and LOAD not in result.loads
    return np.array(result.slews), np.array(result.loads), group


def sink_by_steps(times, volts, tau):
    """volts through one pole of tau s, stepped exactly for a piecewise-linear input between samples."""
    if tau == 0:
        return volts
    found, decay = [volts[0]], np.exp(-np.diff(times) / tau)
    for index, factor in enumerate(decay):
        slope = (volts[index + 1] - volts[index]) / (times[index + 1] - times[index])
        found.append(volts[index + 1] - slope * tau + (found[-1] - volts[index] + slope * tau) * factor)
    return np.array(found)


@pytest.mark.spice
def test_one_point_lumped_load_against_the_nldm_tables(tmp_path):
    """The Thevenin source solved at an off-grid slew and load, into that load in ngspice: the driving point's delay
    and 20-80 % time within 1 % of the bilinear NLDM values, both edges."""
    slews, loads, group = stored_group()
    vdd = kitmod.corner(CORNER).vdd
    jobs, wanted = [], []
    for edge in ("rise", "fall"):
        delay, transition, resistance = nldm(group, slews, loads, edge)(LOAD)
        source = thevenin.solve_source(delay, transition, resistance, LOAD, vdd, edge == "rise")
        tref = max(0.0, -source.start) + 100 * PS
        tstop = tref + source.start + source.duration + 20 * resistance * LOAD
        job, names = thevenin.reduced_job(source, Pi(LOAD, 0.0, 0.0, lumped=True), [], vdd, tref, tstop,
                                          name=f"{CELL} {PIN} {edge} lumped")
        jobs.append(job)
        wanted.append((edge, delay, transition, resistance, names, tref))
    with pool.Pool(kitmod.kit(), build=tmp_path / "build", workers=2, cache=False) as runner:
        results = runner.run(jobs)
    for (edge, delay, transition, resistance, names, tref), result in zip(wanted, results):
        times = thevenin.reduced_times(result["head"], names, tref)
        found_delay = times[None, "t50"]
        found_transition = measure.slew(times[None, "t20"], times[None, "t80"])
        print(f"{CELL} {PIN} {edge} at {SLEW / PS:g} ps, {LOAD / FF:g} fF, Rd {resistance:.1f} ohm: delay "
              f"{found_delay / PS:.4f} ps against {delay / PS:.4f} ps, transition {found_transition / PS:.4f} ps "
              f"against {transition / PS:.4f} ps")
        assert found_delay == pytest.approx(delay, rel=0.01, abs=0)
        assert found_transition == pytest.approx(transition, rel=0.01, abs=0)


@pytest.mark.spice
def test_one_point_pi_and_sinks_against_python(tmp_path):
    """A resistive pi at C_eff with two sinks (a pole of 25 ps and none), falling: ngspice's sink 50 % crossings
    against pi_response through the same single poles in Python, within 1 %; the waveform's poles likewise."""
    slews, loads, group = stored_group()
    vdd = kitmod.corner(CORNER).vdd
    pi = Pi(0.3 * LOAD, 400.0, 0.7 * LOAD)
    load, source = thevenin.effective_capacitance(pi, nldm(group, slews, loads, "fall"), vdd, False, loads[0])
    assert pi.near < load < LOAD
    sinks = [("u1/A", 25 * PS), ("u2/B", 0.0)]

    # Python: the pi, then each pole
    tref = max(0.0, -source.start) + 100 * PS
    tstop = tref + source.start + source.duration + 20 * (source.resistance * LOAD + 25 * PS)
    times = np.linspace(-tref, tstop - tref, 400001)
    near, _ = thevenin.pi_response(source, pi, times, vdd)
    expected = {sink: crossing(times, sink_by_steps(times, near, tau), 0.5 * vdd) for sink, tau in sinks}
    waveform = list(zip(times[::200], near[::200]))

    job, names = thevenin.reduced_job(source, pi, sinks, vdd, tref, tstop, waveform=waveform, name=f"{CELL} pi falling")
    with pool.Pool(kitmod.kit(), build=tmp_path / "build", workers=2, cache=False) as runner:
        (result,) = runner.run([job])
    found = thevenin.reduced_times(result["head"], names, tref)
    for sink, _ in sinks:
        print(f"{sink}: ngspice {found[sink, 't50'] / PS:.4f} ps, sink part {found[sink, 'part_t50'] / PS:.4f} ps, "
              f"Python {expected[sink] / PS:.4f} ps (C_eff {load / FF:.3f} fF)")
        assert found[sink, "t50"] == pytest.approx(expected[sink], rel=0.01, abs=0)
        assert found[sink, "part_t50"] == pytest.approx(expected[sink], rel=0.01, abs=0)
    assert found[None, "t50"] == pytest.approx(crossing(times, near, 0.5 * vdd), rel=0.01, abs=0)

    # Playback's first pass: the sinks' 20-80 % times in closed form against the same run, 0.1 %
    closed = thevenin.sink_slews(source, pi, sinks)
    for sink, _ in sinks:
        assert closed[sink] == pytest.approx(measure.slew(found[sink, "t20"], found[sink, "t80"]), rel=1e-3, abs=0)


@pytest.mark.parametrize("tau", [0.0, 7 * PS, 40 * PS])
def test_sink_slews_in_closed_form_are_the_stepped_responses(tau):
    """The pi and a sink pole in closed form against the pi's response stepped through the pole, a fine grid."""
    pi, vdd = Pi(10 * FF, 300.0, 30 * FF), 1.2
    source = thevenin.Source(5 * PS, 60 * PS, 800.0, True)
    times = np.linspace(0.0, 3e-9, 600001)
    near, _ = thevenin.pi_response(source, pi, times, vdd)
    volts = sink_by_steps(times, near, tau)
    stepped = crossing(times, volts, 0.8 * vdd) - crossing(times, volts, 0.2 * vdd)
    assert thevenin.sink_slews(source, pi, [("u1/A", tau)])["u1/A"] == pytest.approx(stepped, rel=1e-4, abs=0)


def test_a_sink_pole_equal_to_a_pi_pole_is_the_stepped_double_pole():
    """A lumped pi behind 1 kohm has one pole of 10 ps; a sink pole of 10 ps makes a double pole, which the closed
    form holds to 0.1 % against the response stepped through the pole."""
    pi, source, vdd = Pi(10 * FF, 0.0, 0.0, lumped=True), thevenin.Source(0.0, 30 * PS, 1000.0, False), 1.2
    times = np.linspace(0.0, 1e-9, 400001)
    volts = sink_by_steps(times, thevenin.lumped_response(source, 10 * FF, times, vdd), 10 * PS)
    stepped = crossing(times, volts, 0.2 * vdd) - crossing(times, volts, 0.8 * vdd)
    assert thevenin.sink_slews(source, pi, [("s", 10 * PS)])["s"] == pytest.approx(stepped, rel=1e-3, abs=0)


@pytest.mark.spice
def test_a_figure_that_ngspice_fails_to_measure_fails_the_run(tmp_path):
    """A run stopped before the driving point's 80 % crossing: the pool raises, naming the failed measure."""
    source = thevenin.Source(0.0, 50 * PS, 800.0, True)
    job, _ = thevenin.reduced_job(source, PI, [("u1/A", 10 * PS)], VDD, 100 * PS, 150 * PS, name="cut short")
    with pool.Pool(kitmod.kit(), build=tmp_path / "build", workers=2, cache=False) as runner:
        with pytest.raises(pool.RunError, match=r"measure +(near|sink0)_t\d+ "):
            runner.run([job])


def playback_ramp_runs(tmp_path):
    """[(edge, NLDM delay, NLDM transition, ngspice delay, ngspice transition)] of playback's own ramp (its MATCH)
    solved at SLEW and LOAD and run into LOAD in ngspice."""
    from cerise.prove import playback
    slews, loads, group = stored_group()
    vdd = kitmod.corner(CORNER).vdd
    jobs, wanted = [], []
    for edge in ("rise", "fall"):
        delay, transition, resistance = nldm(group, slews, loads, edge)(LOAD)
        source = thevenin.solve_source(delay, transition, resistance, LOAD, vdd, edge == "rise", playback.MATCH)
        tref = max(0.0, -source.start) + 100 * PS
        tstop = tref + source.start + source.duration + 20 * resistance * LOAD
        job, names = thevenin.reduced_job(source, Pi(LOAD, 0.0, 0.0, lumped=True), [], vdd, tref, tstop,
                                          name=f"{CELL} {PIN} {edge} lumped, playback's ramp")
        jobs.append(job)
        wanted.append((edge, delay, transition, names, tref))
    with pool.Pool(kitmod.kit(), build=tmp_path / "build", workers=2, cache=False) as runner:
        results = runner.run(jobs)
    found = []
    for (edge, delay, transition, names, tref), result in zip(wanted, results):
        times = thevenin.reduced_times(result["head"], names, tref)
        found.append((edge, delay, transition, times[None, "t50"], measure.slew(times[None, "t20"], times[None, "t80"])))
    return found


@pytest.mark.spice
def test_one_point_playbacks_ramp_gives_the_nldm_delay(tmp_path):
    """Playback's ramp into a lumped load at an off-grid slew and load: the NLDM delay within 1 %, both edges."""
    for edge, delay, _, found_delay, _ in playback_ramp_runs(tmp_path):
        assert found_delay == pytest.approx(delay, rel=0.01, abs=0), edge


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="listed miss brief:miss:thevenin_ramp_transition: playback's ramp has its own "
                   "20-80 % time at the table's transition, so the output through Rd into the load is slower")
def test_one_point_playbacks_ramp_gives_the_nldm_transition(tmp_path):
    """The same runs: the output's 20-80 % time within 1 % of the NLDM transition, both edges."""
    for edge, _, transition, _, found_transition in playback_ramp_runs(tmp_path):
        print(f"{edge}: {found_transition / PS:.3f} ps against {transition / PS:.3f} ps "
              f"({100 * (found_transition - transition) / transition:+.2f} %)")
        assert found_transition == pytest.approx(transition, rel=0.01, abs=0), edge
