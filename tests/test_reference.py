import collections
import json
import re
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cerise import cases, characterise, kit as kitmod, logic, reduce
from cerise.formats import spef, verilog
from cerise.prove import reference
from cerise.spice import measure, pool
from cerise.units import FF, PF, PS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
RECIPES = {recipe["name"]: recipe for recipe in cases.read_recipes(CASES / "recipes.toml")}
CORNERS = list(kitmod.corners())
REFERENCE_SLEW = characterise.REFERENCE_SLEW
LARGEST_SLEW = characterise.SLEWS[-1]


@pytest.fixture(scope="module")
def cells(kit):
    return logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))


def job_of(kit, cells, case, corner="tt_27", edge="rise", slew=REFERENCE_SLEW, folder=CASES):
    return reference.reference_job(kit, kitmod.corner(corner), cells, folder / f"{case}.spef", folder / f"{case}.v",
                                   edge, slew, case)


def elements(deck, letter):
    """[(name, nodes..., value)] of the deck's element lines of one kind, by their first letter and a w."""
    return [tuple(line.split()) for line in deck.splitlines() if re.match(rf"{letter}w\d+ ", line)]


def copy_case(tmp_path, case, verilog_edit=None, spef_edit=None):
    """A case's files in tmp_path, each text passed through its edit; each edit must change its text."""
    for suffix, edit in ((".v", verilog_edit), (".spef", spef_edit)):
        text = (CASES / f"{case}{suffix}").read_text()
        if edit is not None:
            changed = edit(text)
            assert changed != text, f"the edit of {case}{suffix} changed nothing"
            text = changed
        (tmp_path / f"{case}{suffix}").write_text(text)
    return tmp_path


# DECKS OF EVERY CASE

@pytest.mark.parametrize("case", sorted(RECIPES))
def test_every_case_builds_at_each_corner_and_edge(kit, cells, case):
    """Every SPEF resistor and capacitor once, every instance once, every sink and driving point measured."""
    netlist = verilog.read(CASES / f"{case}.v")
    read = spef.read(CASES / f"{case}.spef", off=reduce.three_state_off(netlist, cells))
    for corner in CORNERS:
        for edge in characterise.EDGES:
            job, plan = job_of(kit, cells, case, corner, edge)
            deck = job.deck
            # Resistors and capacitors, each once, with the SPEF's value
            wanted_r = collections.Counter((frozenset((plan.nodes[a], plan.nodes[b])), ohms)
                                           for net in read.nets.values() for a, b, ohms in net.resistors)
            found_r = collections.Counter((frozenset(line[1:3]), float(line[3])) for line in elements(deck, "r"))
            assert found_r == wanted_r
            wanted_c = collections.Counter((plan.nodes[node], farads) for net in read.nets.values()
                                           for node, farads in net.caps.items())
            found_c = collections.Counter((line[1], float(line[3])) for line in elements(deck, "c"))
            assert found_c == wanted_c and all(line[2] == "0" for line in elements(deck, "c"))
            # Instances, and one load on each output port
            lines = [line.split() for line in deck.splitlines() if line.startswith("x")]
            assert len(lines) == len(netlist.instances)
            assert sorted(line[-1] for line in lines) == sorted(cell for cell, _ in netlist.instances.values())
            outputs = sorted(port for port, direction in netlist.ports.items() if direction == "O")
            assert sorted(plan.loaded) == outputs and plan.output_load == characterise.LIGHTEST
            assert deck.count("cload_") == len(outputs) and ".param ramp=" in deck and "cl=1e-15" in deck
            # Figures: every sink pin and driving point, each figure measured once and needed
            sinks = {node for net in read.nets.values() for node in net.sinks}
            drivers = {net.driver for net in read.nets.values()}
            assert set(plan.sinks) == sinks and set(plan.points) == drivers
            measured = re.findall(r"^\.meas tran (\S+) when v\(\S+\)=\{(?:[\d.]+\*vdd|vdd/2)\} (?:rise|fall)=1$", deck,
                                  re.M)
            assert len(set(measured)) == len(measured) == 1 + 3 * len(sinks) + len(reference.LEVELS) * len(drivers)
            # Charges: a sense and a charge node read at t0 for each pin on a net; for each sink a delay line
            # and three readings, its own two and its driver's
            pins = sinks | drivers
            assert len(re.findall(r"^vq_\S+ \S+ \S+ 0$", deck, re.M)) == len(pins)
            assert len(re.findall(r"^bq_(\S+) 0 q_\1 i=i\(vq_\1\)$", deck, re.M)) == len(pins)
            assert len(re.findall(r"^cq_(\S+) q_\1 0 1e-12$", deck, re.M)) == len(pins)
            assert len(re.findall(r"^td_(\S+) dl_\1_in 0 dl_\1 0 z0=50 td=\{window\}$", deck, re.M)) == len(sinks)
            charged = re.findall(r"^\.meas tran (\S+) find ", deck, re.M)
            assert len(charged) == len(pins) + 3 * len(sinks)
            assert sorted(measured + charged) == sorted(job.needs) == sorted(plan.figures)
            # Options and the stop time
            assert f"reltol={characterise.RELTOL:g}" in deck and "autostop" in deck and "method=gear" in deck
            assert "set num_threads=1" in deck
            assert f"window={characterise.CHARGE_WINDOW:.6g}" in deck
            assert f"tran {characterise.MAX_STEP:.6g} {plan.stop:.6g} 0 {characterise.MAX_STEP:.6g}" in deck
            assert plan.stop > characterise.T0 + 2 * measure.ramp_time(REFERENCE_SLEW)
            assert kit.model_lines(kitmod.corner(corner)) in deck


@pytest.mark.parametrize("case", sorted(RECIPES))
def test_the_driver_edge_is_the_recipes_arc(kit, cells, case):
    """The driver's edge is its function's, in the side state that the Verilog ties; a repeater keeps the edge
    (buf_8 and ebufn_2 are positive unate)."""
    cell, pin = RECIPES[case]["driver"]
    ties = verilog.read(CASES / f"{case}.v").ties()["drv"]
    rises = cells[cell].evaluate(ties | {pin: 1}) > cells[cell].evaluate(ties | {pin: 0})
    for in_edge in characterise.EDGES:
        _, plan = job_of(kit, cells, case, edge=in_edge)
        out_edge = in_edge if rises else {"rise": "fall", "fall": "rise"}[in_edge]
        assert plan.points["drv:" + cells[cell].output].edge == out_edge
        assert {sink.edge for sink in plan.sinks.values()} == {out_edge}
        assert {point.edge for point in plan.points.values()} == {out_edge}


def test_the_plan_of_short_a(kit, cells):
    job, plan = job_of(kit, cells, "short_a", "ss_125", "fall", 2 * REFERENCE_SLEW)
    assert (plan.case, plan.corner, plan.in_edge, plan.slew, plan.vdd) == ("short_a", "ss_125", "fall",
                                                                         2 * REFERENCE_SLEW, 1.08)
    (sink,) = plan.sinks.values()
    assert (sink.node, sink.net, sink.cell, sink.edge) == ("s0:A", "n0", "sg13g2_xnor2_1", "rise")
    assert sink.figures == ("t50_s0_a", "t20_s0_a", "t80_s0_a")
    (point,) = plan.points.values()
    assert (point.node, point.deck_node, point.cell, point.edge) == ("drv:Y", "drv_y", "sg13g2_nand2b_2", "rise")
    assert point.figures[0] == "w01_drv_y" and point.figures[-1] == "w99_drv_y" and len(point.figures) == 23
    # The kit's port order (Y A_N B VDD VSS), A_N tied low, B on port in
    assert "xdrv p_drv_y vss in vdd vss sg13g2_nand2b_2" in job.deck
    assert "xs0 out0 p_s0_a vdd vdd vss sg13g2_xnor2_1" in job.deck
    # The driver's charge flows into the net, the sink's out of it
    assert "vq_drv_y p_drv_y drv_y 0" in job.deck and "vq_s0_a s0_a p_s0_a 0" in job.deck
    assert plan.charges["s0:A"] == ("qh_s0_a", "qs_s0_a", "qd_s0_a", "qb_s0_a", "qb_drv_y")
    assert ".meas tran qh_s0_a find v(q_s0_a) when v(s0_a)={0.5*vdd} rise=1" in job.deck
    assert ".meas tran qs_s0_a find v(q_s0_a) when v(dl_s0_a)={0.5*vdd} rise=1" in job.deck
    assert ".meas tran qd_s0_a find v(q_drv_y) when v(dl_s0_a)={0.5*vdd} rise=1" in job.deck
    assert "ed_s0_a dl_s0_a_in 0 s0_a 0 1" in job.deck and "rd_s0_a dl_s0_a 0 50" in job.deck
    assert "vin in 0 pwl(0 {vdd} {t0} {vdd} {t0+ramp} 0)" in job.deck
    assert f"ramp={measure.ramp_time(2 * REFERENCE_SLEW)!r}" in job.deck
    assert ".meas tran tin when v(in)={vdd/2} fall=1" in job.deck
    assert ".meas tran w05_drv_y when v(drv_y)={0.05*vdd} rise=1" in job.deck


def test_levels_are_every_five_percent_and_the_tails():
    assert reference.LEVELS == (0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65,
                                0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99)


def test_the_stop_time_rule_by_hand():
    """t0 + 2 ramp + for each net 20 R C + 5 ns: repeated_a has two nets."""
    read = spef.read(CASES / "repeated_a.spef")
    wire = sum(20 * sum(r for _, _, r in net.resistors) * sum(net.caps.values()) for net in read.nets.values())
    hand = 10 * PS + 2 * LARGEST_SLEW / 0.6 + wire + 2 * 5e-9
    assert reference.stop_time(read, LARGEST_SLEW) == pytest.approx(hand, rel=1e-12, abs=0)
    assert len(read.nets) == 2 and wire > 0


def test_names_are_legal_and_unique():
    names = reference._Names(reference.RESERVED)
    assert [names(name) for name in ("n0:1", "A", "a", "vdd", "a[0]", "1x", "a")] == [
        "n0_1", "a", "a_2", "vdd_2", "a_0_", "n_1x", "a_3"]


# FAULTS OF A CASE

def test_a_missing_tie_fails(kit, cells, tmp_path):
    folder = copy_case(tmp_path, "short_a", lambda text: text.replace(".A_N(1'b0), ", ""))
    with pytest.raises(reference.PlanError, match=r"case short_a: instance drv \(sg13g2_nand2b_2\) has no connection "
                                                  r"on pin A_N"):
        job_of(kit, cells, "short_a", folder=folder)


def test_a_tie_that_stops_the_arc_fails(kit, cells, tmp_path):
    """A_N = 1 holds Y at 1: no arc from B has that side state."""
    folder = copy_case(tmp_path, "short_a", lambda text: text.replace(".A_N(1'b0)", ".A_N(1'b1)"))
    with pytest.raises(reference.PlanError, match=r"case short_a: instance drv \(sg13g2_nand2b_2\): no arc from B "
                                                  r"matches its ties \(A_N\); the arcs from B need !A_N"):
        job_of(kit, cells, "short_a", folder=folder)


def test_a_side_input_on_a_floating_net_fails(kit, cells, tmp_path):
    folder = copy_case(tmp_path, "short_a", lambda text: text.replace(".A_N(1'b0)", ".A_N(loose)"))
    with pytest.raises(reference.PlanError, match=r"instance drv \(sg13g2_nand2b_2\): no arc from B matches its ties "
                                                  r"\(none\)"):
        job_of(kit, cells, "short_a", folder=folder)


def test_a_repeater_without_its_ties_fails(kit, cells, tmp_path):
    """ebufn_2 repeats A to Z only with TE_B tied to 0."""
    folder = copy_case(tmp_path, "repeated_d", lambda text: text.replace(".TE_B(1'b0)", ".TE_B(loose)"))
    with pytest.raises(reference.PlanError, match=r"case repeated_d: instance rep \(sg13g2_ebufn_2\) passes net n0 to "
                                                  r"net n1 from pin A, which is not its repeater arc"):
        job_of(kit, cells, "repeated_d", folder=folder)


def test_a_repeater_with_its_ties_keeps_the_edge(kit, cells):
    _, plan = job_of(kit, cells, "repeated_d", edge="fall")
    assert plan.points["drv:Y"].edge == plan.points["rep:Z"].edge == "rise"
    assert plan.sinks["rep:A"].edge == "rise" and plan.sinks["s2:TE_B"].net == "n1"


def test_an_unknown_cell_fails(kit, cells, tmp_path):
    swap = lambda text: text.replace("sg13g2_xnor2_1", "sg13g2_inv_2")
    folder = copy_case(tmp_path, "short_a", swap, swap)
    with pytest.raises(reference.PlanError, match=r"case short_a: instance s0 is of cell sg13g2_inv_2, which "
                                                  r"cells.toml does not hold"):
        job_of(kit, cells, "short_a", folder=folder)


def test_cells_out_of_the_kits_port_order_fail(kit, tmp_path):
    with pytest.raises(reference.PlanError, match="without VDD and VSS; load the cells in the kit's port order"):
        job_of(kit, logic.load_cells(), "short_a")


def test_a_spef_pin_the_verilog_puts_elsewhere_fails(kit, cells, tmp_path):
    folder = copy_case(tmp_path, "short_a", lambda text: text.replace(".A(n0)", ".A(other)"))
    with pytest.raises(reference.PlanError, match=r"pin s0:A is on net n0 in the SPEF and on 'other' in the Verilog"):
        job_of(kit, cells, "short_a", folder=folder)


def test_a_case_without_port_in_fails(kit, cells, tmp_path):
    folder = copy_case(tmp_path, "short_a", lambda text: re.sub(r"\bin\b", "a", text))
    with pytest.raises(reference.PlanError, match="case short_a: the Verilog has no input port in"):
        job_of(kit, cells, "short_a", folder=folder)


def test_a_second_input_port_fails(kit, cells, tmp_path):
    edit = lambda text: text.replace("(in, out0)", "(in, b, out0)").replace("input in;", "input in;\n  input b;") \
        .replace(".A_N(1'b0)", ".A_N(b)")
    folder = copy_case(tmp_path, "short_a", edit)
    with pytest.raises(reference.PlanError, match="case short_a: port b would float"):
        job_of(kit, cells, "short_a", folder=folder)


@pytest.mark.parametrize(("old", "new", "count"), [(".A_N(1'b0)", ".A_N(in)", 2), (".B(in)", ".B(loose)", 0)])
def test_a_driver_needs_one_switching_input(kit, cells, tmp_path, old, new, count):
    """A_N on port in beside B, or B on a net that nothing drives."""
    folder = copy_case(tmp_path, "short_a", lambda text: text.replace(old, new))
    wanted = rf"drv \(sg13g2_nand2b_2\) drives net n0 and has {count} inputs on port in or on a net of the SPEF"
    with pytest.raises(reference.PlanError, match=rf"case short_a: instance {wanted}; one is needed"):
        job_of(kit, cells, "short_a", folder=folder)


def test_a_verilog_pin_missing_from_its_spef_net_fails(kit, cells, tmp_path):
    edit = lambda text: text.replace("endmodule", "  sg13g2_buf_8 s1 (.X(out0b), .A(n0));\nendmodule")
    folder = copy_case(tmp_path, "short_a", edit)
    with pytest.raises(reference.PlanError, match="the Verilog puts s1:A on net n0, whose SPEF net does not list it"):
        job_of(kit, cells, "short_a", folder=folder)


def test_an_output_port_on_a_spef_net_is_loaded_once(kit, cells, tmp_path):
    """n0 made an output port of the design, its *P pin at the far end: 1 fF there, as at out0."""
    def edit_verilog(text):
        return text.replace("(in, out0)", "(in, out0, n0)").replace("wire n0;", "output n0;")

    def edit_spef(text):
        return text.replace("*I s0:A I *D sg13g2_xnor2_1", "*I s0:A I *D sg13g2_xnor2_1\n*P n0 O") \
            .replace("6 n0:5 s0:A 20", "6 n0:5 s0:A 20\n7 n0:5 n0 5")
    folder = copy_case(tmp_path, "short_a", edit_verilog, edit_spef)
    job, plan = job_of(kit, cells, "short_a", folder=folder)
    assert plan.loaded == ("out0", "n0") and list(plan.sinks) == ["s0:A"]
    assert "cload_n0 n0 0 {cl}" in job.deck and "cload_out0 out0 0 {cl}" in job.deck and "rw7 n0_5 n0 5.0" in job.deck


@pytest.mark.parametrize(("edge", "slew", "message"), [("up", REFERENCE_SLEW, "input edge 'up'"),
                                                       ("rise", 0.0, "input slew 0.0"),
                                                       ("rise", float("nan"), "input slew nan")])
def test_a_bad_edge_or_slew_fails(kit, cells, edge, slew, message):
    with pytest.raises(reference.PlanError, match=message):
        job_of(kit, cells, "short_a", edge=edge, slew=slew)


def off_output(enable):
    """short_a with an ebufn_2 whose Z lies on n0 near the middle, TE_B tied to enable ('1' is off)."""
    def edit_verilog(text):
        return text.replace("endmodule", f"  sg13g2_ebufn_2 s1 (.Z(n0), .A(1'b0), .TE_B(1'b{enable}));\nendmodule")

    def edit_spef(text):
        return text.replace("*I s0:A I *D sg13g2_xnor2_1", "*I s0:A I *D sg13g2_xnor2_1\n*I s1:Z O *D sg13g2_ebufn_2") \
            .replace("6 n0:5 s0:A 20", "6 n0:5 s0:A 20\n7 n0:3 s1:Z 20")
    return edit_verilog, edit_spef


def test_a_three_state_output_tied_off_is_a_pin_of_the_net(kit, cells, tmp_path):
    folder = copy_case(tmp_path, "short_a", *off_output(1))
    job, plan = job_of(kit, cells, "short_a", folder=folder)
    assert plan.sinks["s1:Z"] == reference.Sink("s1:Z", "s1_z", "n0", "sg13g2_ebufn_2", "fall",
                                                ("t50_s1_z", "t20_s1_z", "t80_s1_z"))
    assert list(plan.points) == ["drv:Y"]
    assert "xs1 p_s1_z vss vdd vdd vss sg13g2_ebufn_2" in job.deck and "rw7 n0_3 s1_z 20.0" in job.deck
    assert "vq_s1_z s1_z p_s1_z 0" in job.deck and "s1:Z" in plan.charges


def test_a_three_state_output_enabled_on_the_net_fails(kit, cells, tmp_path):
    folder = copy_case(tmp_path, "short_a", *off_output(0))
    with pytest.raises(reference.PlanError, match="net n0 refused: has 2 drivers: drv:Y, s1:Z"):
        job_of(kit, cells, "short_a", folder=folder)


# READING A RUN

def fake_figures(plan, tin=20 * PS, step=PS):
    """Figures that a run could print: each sink at tin + 30 ps, each driving point's crossings in order."""
    head = {plan.tin: tin}
    for sink in plan.sinks.values():
        head.update(zip(sink.figures, (tin + 30 * PS, tin + 20 * PS, tin + 40 * PS)))
    for point in plan.points.values():
        order = range(len(reference.LEVELS)) if point.edge == "rise" else range(len(reference.LEVELS) - 1, -1, -1)
        head.update((point.figures[index], tin + (rank + 1) * step) for rank, index in enumerate(order))
    # Each sink 2 fC to its 50 % and 4 fC in all, its charge node starting at 0.1 pC; the driver 10 fC then
    # (1 V a pC), its node starting at -0.3 pC
    for node, (half, settled, driven, own, source) in plan.charges.items():
        sign = 1 if plan.sinks[node].edge == "rise" else -1
        head.update({half: 0.1 + sign * 0.002, settled: 0.1 + sign * 0.004, own: 0.1, driven: -0.3 + sign * 0.010,
                     source: -0.3})
    return {"head": head, "points": []}


def test_a_run_reads_back(kit, cells):
    _, plan = job_of(kit, cells, "short_a", edge="rise")
    played = reference.read_run(plan, fake_figures(plan))
    assert played.delays == {"s0:A": pytest.approx(30 * PS, rel=1e-9, abs=0)}
    assert played.slews == {"s0:A": pytest.approx(20 * PS, rel=1e-9, abs=0)}
    wave = played.waveforms["drv:Y"]
    # A falling driving point: the 99 % crossing first
    assert wave[0] == (pytest.approx(PS, rel=1e-9, abs=0), pytest.approx(0.99 * 1.2, rel=1e-12, abs=0))
    assert wave[-1][1] == pytest.approx(0.01 * 1.2, rel=1e-12, abs=0) and len(wave) == 23
    # A rising sink of a falling net: its charges and the driver's, each of its edge's sign
    assert played.charges == {"s0:A": (pytest.approx(2e-15, rel=1e-9, abs=0), pytest.approx(4e-15, rel=1e-9, abs=0))}
    assert played.net_charges == {"n0": pytest.approx(10e-15, rel=1e-9, abs=0)}


def test_a_net_takes_its_drivers_charge_at_its_last_sink(kit, cells):
    """repeated_a's n1 has two sinks: the driver's charge a window after the later one's 50 % is the net's."""
    _, plan = job_of(kit, cells, "repeated_a", edge="rise")
    figures = fake_figures(plan)
    head = figures["head"]
    head["t50_s1_b"] = head["t50_s0_a"] + 5 * PS
    sign = 1 if plan.sinks["s1:B"].edge == "rise" else -1
    head["qd_s1_b"] = -0.3 + sign * 0.012
    played = reference.read_run(plan, figures)
    assert played.net_charges["n1"] == pytest.approx(12e-15, rel=1e-9, abs=0)
    head["t50_s1_b"] = head["t50_s0_a"] - 5 * PS
    assert reference.read_run(plan, figures).net_charges["n1"] == pytest.approx(10e-15, rel=1e-9, abs=0)


def test_a_missing_figure_fails_when_read(kit, cells):
    _, plan = job_of(kit, cells, "repeated_a", edge="fall")
    for name in (plan.tin, "t80_s1_b", "w55_rep_x", "qh_s1_b", "qs_s1_b", "qd_s1_b", "qb_s1_b", "qb_rep_x"):
        figures = fake_figures(plan)
        del figures["head"][name]
        with pytest.raises(reference.PlanError, match=rf"case repeated_a at tt_27, fall 96.6 ps: the run has no figure "
                                                      rf"{name} "):
            reference.read_run(plan, figures)


@pytest.mark.parametrize("figures", [{}, {"head": None}, None])
def test_a_run_with_no_figures_fails(kit, cells, figures):
    _, plan = job_of(kit, cells, "short_a")
    with pytest.raises(reference.PlanError, match="the run gives no figures"):
        reference.read_run(plan, figures)


def test_crossings_out_of_order_fail(kit, cells):
    """The 45 % crossing after the 50 % one, in both orders of the edge."""
    for edge in characterise.EDGES:
        _, plan = job_of(kit, cells, "short_a", edge=edge)
        figures = fake_figures(plan)
        point = plan.points["drv:Y"]
        at = {level: name for level, name in zip(reference.LEVELS, point.figures)}
        head = figures["head"]
        head[at[0.45]], head[at[0.5]] = head[at[0.5]], head[at[0.45]]
        with pytest.raises(reference.PlanError, match="the crossings of driving point drv:Y are out of order"):
            reference.read_run(plan, figures)


# RUNS

def table_delay(corner, cell, pin, edge, slew, load):
    """The NLDM delay (s) of a cell's default arc from a pin, interpolated linearly in slew and load."""
    path = BUILD / "results" / corner / f"{cell}.json"
    assert path.is_file(), f"{path} is missing: run `cerise characterise` first"
    data = json.loads(path.read_text())
    (group,) = [group for group in data["groups"] if group["related"] == pin and group["when"] == ""
                and group["timing_type"] == "combinational"]
    slews, loads, delays = np.array(data["slews"]), np.array(data["loads"]), np.array(group["delay"][edge])
    assert slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]
    at_slew = [np.interp(slew, slews, delays[:, j]) for j in range(len(loads))]
    return float(np.interp(load, loads, at_slew))


def sink_cap(corner, cell, pin, edge):
    path = BUILD / "drivers" / corner / f"{cell}.toml"
    assert path.is_file(), f"{path} is missing: run `cerise characterise` first"
    data = tomllib.loads(path.read_text())
    assert data["capacitive_load_unit"] == "1pF"
    return data["pins"][pin][f"{edge}_capacitance"] * PF


def test_table_delay_interpolates_between_points():
    """Midway in load on the grid's reference slew: the mean of the two neighbours."""
    data = json.loads((BUILD / "results" / "tt_27" / "sg13g2_nand2b_2.json").read_text())
    (group,) = [group for group in data["groups"] if group["related"] == "B" and group["when"] == ""]
    row = int(np.argmin(np.abs(np.array(data["slews"]) - REFERENCE_SLEW)))
    low, high = data["loads"][2], data["loads"][3]
    mean = (group["delay"]["fall"][row][2] + group["delay"]["fall"][row][3]) / 2
    found = table_delay("tt_27", "sg13g2_nand2b_2", "B", "fall", REFERENCE_SLEW, (low + high) / 2)
    assert found == pytest.approx(mean, rel=1e-9, abs=0)


@pytest.mark.spice
def test_short_a_at_tt_27(kit, cells, tmp_path):
    """short_a at tt_27, 96.6 ps, input rising: tin, then the driving point's 50 %, then the sink's t50.

    The driving point's delay against the driver's NLDM table at the net's total load (SPEF wire C plus the
    sink's fall capacitance): a lumped-load estimate, so a 10 % guard against a factor-of-two fault.
    """
    job, plan = job_of(kit, cells, "short_a", "tt_27", "rise", REFERENCE_SLEW)
    with pool.Pool(kit, build=tmp_path / "build", workers=2, cache=False) as runner:
        (figures,) = runner.run([job])
    played = reference.read_run(plan, figures)
    head, vdd = figures["head"], plan.vdd

    # Order of the crossings
    point = plan.points["drv:Y"]
    half = head[point.figures[reference.LEVELS.index(0.5)]] - head["tin"]
    assert 0 < half < played.delays["s0:A"]
    assert point.edge == "fall" and played.slews["s0:A"] > 0

    # The rebuilt waveform: monotonic, and crossing 50 % where the deck says
    times, volts = zip(*played.waveforms["drv:Y"])
    assert all(b > a for a, b in zip(times, times[1:])) and all(b < a for a, b in zip(volts, volts[1:]))
    assert volts[0] == pytest.approx(0.99 * vdd, rel=1e-12, abs=0)
    assert np.interp(-vdd / 2, -np.array(volts), times) == pytest.approx(half, rel=1e-12, abs=0)

    # The driver's table at the net's total load
    wire = sum(spef.read(CASES / "short_a.spef").nets["n0"].caps.values())
    load = wire + sink_cap("tt_27", "sg13g2_xnor2_1", "A", "fall")
    table = table_delay("tt_27", "sg13g2_nand2b_2", "B", "fall", REFERENCE_SLEW, load)
    print(f"short_a tt_27 rise 96.6 ps: driving point 50 % {half / PS:.2f} ps, "
          f"sink t50 {played.delays['s0:A'] / PS:.2f} ps, "
          f"sink slew {played.slews['s0:A'] / PS:.2f} ps; table at {load / FF:.3f} fF {table / PS:.2f} ps "
          f"({100 * (half - table) / table:+.2f} %)")
    assert half == pytest.approx(table, rel=0.10, abs=0)


@pytest.mark.spice
def test_one_case_of_each_class_at_ss_125_and_the_largest_slew(kit, cells, tmp_path):
    """The slowest corner and slew: every figure is made, the last well before the stop time."""
    chosen = {}
    for name, recipe in RECIPES.items():
        chosen.setdefault(recipe["class"], name)
    assert sorted(chosen) == sorted(cases.CLASSES)
    with pool.Pool(kit, build=tmp_path / "build", workers=2, cache=False) as runner:
        for kind, case in chosen.items():
            job, plan = job_of(kit, cells, case, "ss_125", "fall", LARGEST_SLEW)
            began = time.monotonic()
            (figures,) = runner.run([job])
            spent = time.monotonic() - began
            played = reference.read_run(plan, figures)
            crossings = {plan.tin, *(name for sink in plan.sinks.values() for name in sink.figures),
                         *(name for point in plan.points.values() for name in point.figures)}
            last = max(value for name, value in figures["head"].items() if name in crossings)
            print(f"{kind} {case} ss_125 fall {LARGEST_SLEW / PS:.6g} ps: {spent:.2f} s, last crossing "
                  f"{last * 1e9:.3f} ns of {plan.stop * 1e9:.3f} ns")
            assert last < plan.stop / 2
            assert all(delay > 0 for delay in played.delays.values())
