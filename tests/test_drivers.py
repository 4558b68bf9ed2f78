import re
from pathlib import Path

import numpy as np
import pytest

from cerise import characterise, drivers, kit as kitmod, liberty, logic, pending, tools
from cerise.prove import kit as kitbench
from cerise.spice import measure
from cerise.units import FF, KOHM, NS, PF, PS

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "drivers"


def built(corner):
    """The driver files that `cerise characterise` wrote; their absence is a failure, not a skip."""
    files = {path.stem: drivers.Driver(path) for path in sorted((BUILD / corner).glob("*.toml"))}
    assert files, f"no driver files in {BUILD / corner}: run `cerise characterise` first"
    return files


def cells(kit):
    return logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))


@pytest.mark.parametrize("corner_name", ["ff_m40", "tt_27", "ss_125"])
def test_one_point_check_every_arc_and_edge(kit, runner, corner_name):
    """d0 + Rd C of every characterised cell, arc and edge at one off-grid load, at the reference slew,
    within 5 % of fresh ngspice runs of every side state of the arc's sense (the slowest of them).

    A median pooled over cells would hide one cell's fault; a check of each arc does not.
    """
    corner = kitmod.corners()[corner_name]
    table, files = cells(kit), built(corner_name)
    jobs, wanted = [], []
    for name in logic.built_cells():
        cell, driver = table[name], files[name]
        # A cell or arc that the run left out is passed over only while its own row stands on the list.
        if driver.left_out_cell:
            assert any(pending.listed(key) for key in (f"cerise:liberty:{name}/{corner_name}/present",
                                                       f"cerise:liberty:{corner_name}/present")), name
            print(f"left out and listed: {name} at {corner_name}: {driver.left_out_cell}")
            continue
        for pin, sense in driver.left_out:
            assert pending.listed(f"brief:arc:{name}/{pin}/{sense}/{corner_name}"), (name, pin, sense)
        assert driver.arcs, f"{name} has no driver model at {corner_name}"
        load = 0.3 * cell.max_capacitance * PF
        assert load not in characterise.loads_for(cell)
        for pin, sense, edge, *_ in driver.arcs:
            states = [arc for arc in cell.arcs() if (arc.pin, arc.sense) == (pin, sense)]
            in_edge = next(e for e in characterise.EDGES if states[0].out_edge(e) == edge)
            rd, d0 = driver.model(pin, sense, edge)
            jobs += [characterise.delay_job(kit, corner, cell, arc, in_edge, driver.reference_slew, (load,)) for arc in states]
            wanted.append((f"{name} {pin} {sense} {edge}", d0 + rd * load, len(states)))
    results = iter(runner.run(jobs))
    for what, model, count in wanted:
        # The default arc is the slowest side state of its sense: the fresh figure is the largest of them.
        fresh = max(measure.cross_delay(point["tin"], point["t50"]) for result in [next(results) for _ in range(count)]
                    for point in result["points"])
        assert model == pytest.approx(fresh, rel=0.05, abs=0), f"{what} at {corner_name}: model {model / PS:.4g} ps, ngspice {fresh / PS:.4g} ps"


def test_backends_agree_on_unequal_spacing():
    loads = np.array([1.0, 2.5, 9.0, 40.0, 41.0, 300.0]) * FF
    delays = 31e-12 + 1700.0 * loads + np.array([0.3, -0.2, 0.5, -0.4, 0.1, 0.2]) * PS
    exact = drivers.fit_symbolic(loads, delays)
    quick = drivers.fit_float(loads, delays)
    assert exact[0] == pytest.approx(quick[0], rel=1e-9, abs=0)
    assert exact[1] == pytest.approx(quick[1], rel=1e-9, abs=0)
    assert drivers.fit(loads, delays)[1] == pytest.approx(1700.0, rel=0.01, abs=0)


@pytest.mark.parametrize("loads", [[5e-15], [5e-15, 5e-15, 5e-15]])
def test_one_load_or_equal_loads_fail(loads):
    with pytest.raises(drivers.FitError, match="two distinct loads"):
        drivers.fit(loads, [1e-11] * len(loads))
    with pytest.raises(drivers.FitError, match="two distinct loads"):
        drivers.fit_float(loads, [1e-11] * len(loads))


def test_fit_refuses_garbage():
    with pytest.raises(drivers.FitError):
        drivers.fit([1e-15, 2e-15], [1e-11, float("nan")])
    with pytest.raises(drivers.FitError):
        drivers.fit([1e-15, 2e-15], [1e-11])


def test_slew_interpolation_off_grid_and_in_the_last_interval():
    """Linear in slew: every value differs; off the grid, in the last interval, and outside (an error)."""
    slews = [20e-12, 100e-12, 400e-12, 1000e-12]
    values = [5.0, 7.0, 13.0, 31.0]
    assert drivers.at_slew(slews, values, 60e-12) == pytest.approx(6.0, rel=1e-6, abs=0)
    assert drivers.at_slew(slews, values, 900e-12) == pytest.approx(28.0, rel=1e-6, abs=0)
    assert drivers.at_slew(slews, values, 1000e-12) == pytest.approx(31.0, rel=1e-6, abs=0)
    with pytest.raises(drivers.FitError, match="outside"):
        drivers.at_slew(slews, values, 1001e-12)
    with pytest.raises(drivers.FitError, match="rise strictly"):
        drivers.at_slew([1.0, 1.0], [1.0, 2.0], 1.0)


def test_driver_file_units_and_names(tmp_path):
    text = (BUILD / "tt_27" / "sg13g2_nand2b_2.toml").read_text()
    assert text.startswith("# Generated by `cerise characterise`")
    for name in ("intrinsic_rise", "intrinsic_fall", "rise_resistance", "fall_resistance", "rms_error",
                 "rise_capacitance", "fall_capacitance", 'time_unit = "1ns"'):
        assert name in text
    bad = tmp_path / "x.toml"
    bad.write_text(text.replace('time_unit = "1ns"', 'time_unit = "1fortnight"'))
    with pytest.raises(drivers.FitError, match="time_unit"):
        drivers.Driver(bad)
    driver = drivers.Driver(BUILD / "tt_27" / "sg13g2_nand2b_2.toml")
    with pytest.raises(drivers.FitError, match="no driver model"):
        driver.model("B", "positive_unate", "rise")


def ebufn_a_caps(kit, runner):
    corner = kitmod.corners()["tt_27"]
    cell = cells(kit)["sg13g2_ebufn_2"]
    on = logic.Cell(cell.name, cell.ports, cell.output, cell.function, cell.three_state, cell.max_capacitance,
                    cell.pins | {"A": {"class": "data", "sink": {"TE_B": 0}}})
    off_caps = characterise.pin_caps(runner.run, kit, corner, cell, characterise.LIGHTEST)["A"]
    on_caps = characterise.pin_caps(runner.run, kit, corner, on, characterise.LIGHTEST)["A"]
    return off_caps["capacitance"], on_caps["capacitance"]


@pytest.mark.xfail(strict=True, reason="listed miss brief:miss:ebufn_a_cap_te_b: A sees 3.297 fF with TE_B = 1 and "
                                       "3.298 fF with TE_B = 0 at tt_27, 0.03 % apart, not the 5 % asked")
def test_ebufn_a_charge_differs_with_the_driver_off(kit, runner):
    """The issue's case: A's charge over swing with TE_B = 1 differs from TE_B = 0 (by 5 % or more here)."""
    off, on = ebufn_a_caps(kit, runner)
    assert abs(on - off) > 0.05 * off


def test_ebufn_a_file_holds_the_driver_off_value(kit, runner):
    """The driver file holds A's capacitance with TE_B = 1, the driver off."""
    off, _ = ebufn_a_caps(kit, runner)
    assert built("tt_27")["sg13g2_ebufn_2"].cap("A") == pytest.approx(off, rel=1e-6, abs=0)


def test_sink_cap_against_a_second_simulation(kit, runner):
    """a221oi_1 A1's file capacitance against charge over swing at a 4x slower edge (a second simulation), within 10 %."""
    corner = kitmod.corners()["tt_27"]
    cell = cells(kit)["sg13g2_a221oi_1"]
    slow = characterise.pin_caps(runner.run, kit, corner, cell, characterise.LIGHTEST,
                                 4 * characterise.PIN_CAP_SLEW)["A1"]["capacitance"]
    assert built("tt_27")["sg13g2_a221oi_1"].cap("A1") == pytest.approx(slow, rel=0.10, abs=0)


def run_tool(argv, cwd, text=None):
    return tools.run(argv, cwd=cwd, input=text)


@pytest.mark.parametrize("load", [50e-15, 0.59e-12])
def test_linear_library_in_opensta_and_yosys(tmp_path, load):
    """The linear view, a table_lookup library: OpenSTA links it with no warning, and its delay of nand2b_2 B to Y
    falling at 96.6 ps is the driver file's segment d0 + Rd C that holds an off-grid load, and one in the last
    interval; Yosys reads it."""
    lib = BUILD / "cerise_tt_27_linear.lib"
    assert lib.is_file() and "delay_model : table_lookup;" in lib.read_text()
    (tmp_path / "t.v").write_text("module t (in, out);\n  input in; output out;\n"
                                  "  sg13g2_nand2b_2 u (.A_N(1'b0), .B(in), .Y(out));\nendmodule\n")
    (tmp_path / "t.tcl").write_text(f"read_liberty {lib}\nread_verilog t.v\nlink_design -no_black_boxes t\n"
                                    f"set_load {load / PF:g} [get_ports out]\nset_input_transition 0.0966 [get_ports in]\n"
                                    "report_checks -to [get_ports out] -unconstrained -digits 6 -rise_from [get_ports in]\n")
    done = run_tool(["sta", "-no_init", "-exit", "t.tcl"], tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?im)^\s*(warning|error)", done.stdout + done.stderr), done.stdout + done.stderr
    delay = float(re.search(r"^\s*([\d.]+)\s+[\d.]+ v u/Y", done.stdout, re.M)[1]) * NS
    driver = drivers.Driver(BUILD / "tt_27" / "sg13g2_nand2b_2.toml")
    assert load not in driver.table("B", "negative_unate", "fall").loads
    segment, _ = driver.delay("B", "negative_unate", "fall", characterise.REFERENCE_SLEW, load)
    assert delay == pytest.approx(segment, rel=1e-4, abs=0)
    done = run_tool(["yosys", "-q", "-p", f"read_liberty -lib {lib}"], tmp_path)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("corner", ["ff_m40", "tt_27", "ss_125"])
def test_linear_library_tables_are_the_segments_and_the_nldm_tables(corner):
    """Every cell_rise and cell_fall entry of the linear view is its slew's segment at its load, and so the NLDM
    library's delay there, and every transition entry is the driver file's NLDM transition: every cell, arc and
    edge, to the Liberty's six digits. The view holds every default arc and edge that the driver file holds."""
    from liberty.parser import parse_liberty
    library = parse_liberty((BUILD / f"cerise_{corner}_linear.lib").read_text())
    nldm = parse_liberty((ROOT / "build" / "lib" / f"cerise_{corner}.lib").read_text())
    seen = set()
    for cell in library.get_groups("cell"):
        name = cell.args[0]
        driver = drivers.Driver(BUILD / corner / f"{name}.toml")
        (output,) = [pin for pin in cell.get_groups("pin") if str(pin["direction"]) == "output"]
        for timing in output.get_groups("timing"):
            pin, sense = str(timing["related_pin"]).strip('"'), str(timing["timing_sense"])
            (reference,) = [group for group in liberty_timings(nldm, name, output.args[0], pin)
                            if group["when"] is None and str(group["timing_sense"]) == sense]
            for edge in ("rise", "fall"):
                if not timing.get_groups(f"cell_{edge}"):
                    continue
                seen.add((name, pin, sense, edge))
                table = driver.table(pin, sense, edge)
                delays = timing.get_groups(f"cell_{edge}")[0].get_array("values") * NS
                transitions = timing.get_groups(f"{edge}_transition")[0].get_array("values") * NS
                segments = [[driver.delay(pin, sense, edge, slew, load)[0] for load in table.loads] for slew in table.slews]
                assert delays == pytest.approx(np.array(segments), rel=5.01e-6, abs=1e-18), (name, pin, edge)
                assert delays == pytest.approx(reference.get_groups(f"cell_{edge}")[0].get_array("values") * NS,
                                               rel=1.01e-5, abs=1e-18), (name, pin, edge)
                assert transitions == pytest.approx(table.transition, rel=5.01e-6, abs=1e-18), (name, pin, edge)
    held = {(path.stem, pin, sense, edge) for path in sorted((BUILD / corner).glob("*.toml"))
            for pin, sense, edge, *_ in drivers.Driver(path).arcs}
    assert held and seen == held


def liberty_timings(library, cell, output, related):
    """The timing groups of a parsed library's cell output from a related pin."""
    (found,) = [group for group in library.get_groups("cell") if group.args == [cell]]
    (pin,) = [group for group in found.get_groups("pin") if group.args == [output]]
    return [group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == related]


KIT_HEAD = """library (k) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  cell (c) { pin (Y) { direction : output; } }
}
"""


def test_kit_reader_fails_on_garbled_liberty(tmp_path):
    path = tmp_path / "k.lib"
    path.write_text(KIT_HEAD)
    assert liberty.KitLibrary(path).slew_scale == pytest.approx(1.0, rel=1e-6, abs=0)
    with pytest.raises(liberty.LibertyError, match="no cell sg13g2_nocell"):
        liberty.KitLibrary(path).cell("sg13g2_nocell")
    path.write_text(KIT_HEAD.replace('  time_unit : "1ns";\n', ""))
    with pytest.raises(liberty.LibertyError, match="time_unit"):
        liberty.KitLibrary(path)
    path.write_text(KIT_HEAD.replace("slew_lower_threshold_pct_rise : 20;", ""))
    with pytest.raises(liberty.LibertyError, match="slew_lower_threshold_pct_rise"):
        liberty.KitLibrary(path)
    path.write_text(KIT_HEAD.replace("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 30;"))
    with pytest.raises(liberty.LibertyError, match="50 %"):
        liberty.KitLibrary(path)
    with pytest.raises(liberty.LibertyError, match="cannot be read"):
        liberty.KitLibrary(tmp_path / "none.lib")


def test_kit_bench_error_at_one_point_by_hand(kit):
    """One kit point on a second path: nand2b_2 B to Y rising at the kit's second slew and second load, read from the raw texts."""
    shipped = kit.liberty("typ_1p20V_25C").read_text()
    cell = shipped[shipped.index("cell (sg13g2_nand2b_2)"):]
    block = cell[cell.index('related_pin : "B"'):]
    rows = re.search(r"cell_rise \(\w+\) \{.*?values \((.*?)\);", block, re.S)[1]
    value = float(re.findall(r'"([^"]*)"', rows)[1].split(",")[1]) * NS
    slew, load = 0.0966e-9, 0.0468e-12
    driver = built("tt_27")["sg13g2_nand2b_2"]
    rd, d0 = driver.model("B", "negative_unate", "rise", slew)
    hand = (d0 + rd * load - value) / value
    table = liberty.KitLibrary(kit.liberty("typ_1p20V_25C")).delay_tables("sg13g2_nand2b_2")[("B", "negative_unate", "rise")]
    errors, _, _ = kitbench.compare_group(driver, ("B", "negative_unate", "rise"), table)
    assert errors[1 * 7 + 1] == pytest.approx(hand, rel=1e-9, abs=1e-12)


def test_kit_bench_prints_its_gated_figure():
    lines = []
    worst = kitbench.bench("tt_27", BUILD, out=lines.append)
    assert lines[-1] == f"worst_median_pct = {worst:.4f}"
    groups = sum(len({arc[:3] for arc in driver.arcs}) for driver in built("tt_27").values())
    assert sum(line.startswith("median_pct_") for line in lines) == groups >= 6


SENSES = KIT_HEAD.replace("  cell (c) { pin (Y) { direction : output; } }\n", """  lu_table_template (s) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }
  cell (c) {
    pin (Y) {
      direction : output;
      timing () { related_pin : "S"; timing_sense : non_unate;
        cell_rise (s) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("9, 9", "9, 9"); } }
      timing () { related_pin : "S"; timing_sense : positive_unate; when : "A";
        cell_rise (s) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("FIRST"); } }
      timing () { related_pin : "S"; timing_sense : positive_unate; when : "!A";
        cell_rise (s) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("SECOND"); } }
      timing () { related_pin : "S"; timing_sense : negative_unate; when : "B";
        cell_rise (s) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("5, 6", "7, 8"); } }
    }
  }
""")


@pytest.mark.parametrize("first, second", [('1, 4", "3, 2', '2, 3", "1, 5'), ('2, 3", "1, 5', '1, 4", "3, 2')])
def test_kit_sense_tables_take_the_slowest_when_arc(tmp_path, first, second):
    """Where the kit's default arc is non_unate, a sense's table is the largest of its when arcs at each point, in either order."""
    path = tmp_path / "k.lib"
    path.write_text(SENSES.replace("FIRST", first).replace("SECOND", second))
    tables = liberty.KitLibrary(path).delay_tables("c")
    assert tables[("S", "positive_unate", "rise")][2] == pytest.approx(np.array([[2e-9, 4e-9], [3e-9, 5e-9]]), rel=1e-6, abs=0)
    assert tables[("S", "negative_unate", "rise")][2] == pytest.approx(np.array([[5e-9, 6e-9], [7e-9, 8e-9]]), rel=1e-6, abs=0)
    assert ("S", "non_unate", "rise") in tables


@pytest.mark.parametrize("method", ["fit_symbolic", "fit_float", "fit"])
def test_rms_error_of_a_sweep_with_known_misses(method):
    """d = 30 ps + 2 kohm * C + r at C = 10, 20, 30, 40 fF, with r = 0.5 ps * (1, -1, -1, 1).

    r sums to zero and 10 - 20 - 30 + 40 = 0, so r is orthogonal to both columns [1, C] of the
    least-squares matrix A: A^T (A (d0, Rd) - d) = -A^T r = 0, and (30 ps, 2 kohm) solves the
    normal equations exactly. The misses of that line are -r, so the rms error is
    sqrt((4 * 0.25) / 4) ps = 0.5 ps.
    """
    loads = np.array([10.0, 20.0, 30.0, 40.0]) * FF
    misses = np.array([1.0, -1.0, -1.0, 1.0]) * 0.5e-12
    delays = 30e-12 + 2000.0 * loads + misses
    d0, rd, rms = getattr(drivers, method)(loads, delays)
    assert d0 == pytest.approx(30e-12, rel=1e-9, abs=0)
    assert rd == pytest.approx(2000.0, rel=1e-9, abs=0)
    assert rms == pytest.approx(0.5e-12, rel=1e-9, abs=0)


AGREE_CASES = [
    # name, exact, scale, limit: the floor governs below the scale, the relative part above it.
    ("d0", 0.5e-12, PS, 1e-21),
    ("d0", 30e-12, PS, 3e-20),
    ("d0", -30e-12, PS, 3e-20),
    ("Rd", 0.5, 1.0, 1e-9),
    ("Rd", 1e3, 1.0, 1e-6),
]


@pytest.mark.parametrize("name, exact, scale, limit", AGREE_CASES)
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_agree_just_inside_and_just_past(name, exact, scale, limit, sign):
    drivers.agree(name, exact, exact + sign * 0.9 * limit, scale)
    with pytest.raises(drivers.FitError, match=f"fits of {name} differ"):
        drivers.agree(name, exact, exact + sign * 1.1 * limit, scale)


def test_agree_fails_on_no_number():
    for exact, other in ((1e3, float("nan")), (float("nan"), 1e3), (float("nan"), float("nan"))):
        with pytest.raises(drivers.FitError, match="differ"):
            drivers.agree("Rd", exact, other, 1.0)


@pytest.mark.parametrize("name, index", [("d0", 0), ("Rd", 1)])
def test_fit_refuses_a_float_fit_that_differs(monkeypatch, name, index):
    """fit() checks d0 and Rd: a float fit 0.9e-9 off passes, 1.1e-9 off fails (both well above their floors)."""
    loads = np.array([10.0, 20.0, 30.0, 40.0]) * FF
    delays = 30e-12 + 2000.0 * loads + np.array([0.3, -0.2, 0.5, -0.1]) * PS
    exact = drivers.fit_symbolic(loads, delays)

    def shifted(factor):
        values = list(exact)
        values[index] *= 1 + factor
        return lambda *_: tuple(values)

    monkeypatch.setattr(drivers, "fit_float", shifted(0.9e-9))
    assert drivers.fit(loads, delays) == exact
    monkeypatch.setattr(drivers, "fit_float", shifted(1.1e-9))
    with pytest.raises(drivers.FitError, match=f"fits of {name} differ"):
        drivers.fit(loads, delays)
