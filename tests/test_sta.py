import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from cerise import kit as kitmod, logic
from cerise.prove import playback, sta
from cerise.units import FF, PS

ROOT = Path(__file__).resolve().parent.parent
KIT = kitmod.kit()
CELLS = logic.load_cells(ports=kitmod.netlist_ports(KIT.cell_spice))
CASES = {case.name: case for case in playback.load_cases(ROOT / "tests" / "cases" / "recipes.toml",
                                                          ROOT / "tests" / "cases", CELLS)}
LIBRARY = ROOT / "build" / "lib" / "cerise_tt_27.lib"


# LIBERTY BY HAND

def liberty_table(cell, output, related, when, table):
    """(slews s, loads F, values s) of one table of the built tt_27 Liberty."""
    group = parse_liberty(LIBRARY.read_text()).get_group("cell", cell).get_group("pin", output)
    found = [timing for timing in group.get_groups("timing")
             if str(timing["related_pin"]).strip('"') == related and str(timing.get("when") or "").strip('"') == when]
    assert len(found) == 1, (cell, related, when)
    values = found[0].get_group(table)
    return ([value * 1e-9 for value in values.get_array("index_1")[0]],
            [value * 1e-12 for value in values.get_array("index_2")[0]],
            [[value * 1e-9 for value in row] for row in values.get_array("values")])


def bilinear(slews, loads, values, slew, load):
    """The table at (slew, load), by straight lines between the four grid points around it."""
    i = max(index for index in range(len(slews) - 1) if slews[index] <= slew)
    j = max(index for index in range(len(loads) - 1) if loads[index] <= load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1]
            + u * v * values[i + 1][j + 1])


def test_bilinear_off_the_grid_in_both_axes_and_in_the_last_interval():
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    values = [[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [13.0, 17.0, 23.0]]
    assert bilinear(slews, loads, values, 1.5, 15.0) == pytest.approx((1 + 2 + 3 + 7) / 4, rel=1e-12, abs=0)
    # Last interval on both axes: u = 0.75, v = 0.25.
    found = bilinear(slews, loads, values, 3.5, 25.0)
    assert found == pytest.approx(0.25 * 0.75 * 7 + 0.75 * 0.75 * 17 + 0.25 * 0.25 * 11 + 0.75 * 0.25 * 23,
                                  rel=1e-12, abs=0)


# ONE-POINT CHECKS

def lumped_script(tmp_path, load, slew):
    """The bench's own script on one buf_8 into an output port with a set load (pF, the library's unit)."""
    verilog = tmp_path / "one.v"
    verilog.write_text("module one (in, out);\n  input in;\n  output out;\n  sg13g2_buf_8 drv (.X(out), .A(in));\n"
                       "endmodule\n")
    loads = tmp_path / "one_load.tcl"
    loads.write_text(f"set_load {load / 1e-12!r} [get_ports out]\n")
    return sta.script_text(LIBRARY, verilog, "one", loads, "tcl", [slew], [("drv/A", "drv/X")],
                           [("in", "drv/A"), ("drv/X", "out")], ["drv/X"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_point_driver_arc_against_the_liberty_table(tmp_path, edge):
    """buf_8 A to X into 13.7 fF at 150 ps, both off the grid: report_dcalc's delay against the Liberty table
    interpolated in this test."""
    slew, load = 150e-12, 13.7e-15
    unannotated, slews = sta.read_log(sta.run_sta(lumped_script(tmp_path, load, slew), tmp_path))
    (found,) = slews.values()
    delay, _ = sta.cell_arc(found, ("drv/A", "drv/X"), edge, edge)
    expected = bilinear(*liberty_table("sg13g2_buf_8", "X", "A", "", f"cell_{edge}"), slew, load)
    assert delay == pytest.approx(expected, rel=0.01, abs=0)
    # The other edge's table is another number: a swapped edge would show.
    other = bilinear(*liberty_table("sg13g2_buf_8", "X", "A", "", f"cell_{'fall' if edge == 'rise' else 'rise'}"),
                     slew, load)
    assert abs(other - expected) > 0.02 * expected
    assert "drv/X" in unannotated


def test_one_point_wire_arc_against_a_single_pole(tmp_path):
    """long_a at tt_27, 2,000 ps rising: s0:B's wire delay against a ramp through one pole of the written Elmore.

    The ramp is the driver waveform that report_dcalc prints, 20-80 % over 0.6 of its length; at a slow input
    slew OpenSTA's waveform is close to it. A factor of 2 in the Elmore moves the figure by 60 %.
    """
    written = (ROOT / "build" / "reduced" / "tt_27" / "long_a.tcl").read_text()
    tau = float(re.search(r"\{s0/B\}\] rise all (\S+)", written)[1])
    runs = [playback.Run(CASES["long_a"], "rise", 2000e-12, playback.stages(CASES["long_a"], CELLS, "rise"))]
    log = sta.run_sta(sta.case_script(CASES["long_a"], "tt_27", "tcl", ROOT / "build", [runs[0].stages], CELLS), tmp_path)
    _, slews = sta.read_log(log)
    found = next(value for slew, value in slews.items() if abs(slew - 2000e-12) < 1e-15)
    wire = sta.wire_arc(found, ("drv/X", "s0/B"), "rise")
    _, own = sta.cell_arc(found, ("drv/A", "drv/X"), "rise", "rise")
    length = own / 0.6

    def ramp_through_pole(t):
        if t <= length:
            return (t - tau * (1 - math.exp(-t / tau))) / length
        return 1 - tau / length * math.exp(-t / tau) * (math.exp(length / tau) - 1)

    low, high = 0.0, length + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (low, middle) if ramp_through_pole(middle) > 0.5 else (middle, high)
    expected = low - length / 2
    assert wire == pytest.approx(expected, rel=0.03, abs=0)


def test_tree_c_takes_its_tied_arc_on_both_edges(tmp_path):
    """a221oi_1 C1 with A1, A2, B1 and B2 tied low: report_edges shows the when arc enabled and the default arc
    disabled by constant, and the delay is that arc's table at report_dcalc's Ceff and slew."""
    case = CASES["tree_c"]
    stages = [playback.stages(case, CELLS, edge) for edge in ("rise", "fall")]
    log = sta.run_sta(sta.case_script(case, "tt_27", "tcl", ROOT / "build", stages, CELLS), tmp_path)
    _, slews = sta.read_log(log)
    found = next(value for slew, value in slews.items() if abs(slew - 355e-12) < 1e-15)
    edges = [edge for edge, _ in found.cells["drv/C1", "drv/Y"]]
    enabled = [edge for edge in edges if not edge.disabled]
    assert [edge.condition for edge in enabled] == ["((!A1*!A2)*!B1)*!B2"]
    default = [edge for edge in edges if not edge.condition]
    assert len(default) == 1 and default[0].disabled == "constant"
    block = log[log.index("@slew 355"):]
    block = block[block.index("@dcalc drv/C1 drv/Y"):block.index("@wire")]
    for in_edge, out_edge, table in (("rise", "fall", "cell_fall"), ("fall", "rise", "cell_rise")):
        delay, _ = sta.cell_arc(found, ("drv/C1", "drv/Y"), in_edge, out_edge)
        mark = {"rise": r"\^", "fall": "v"}
        # The enabled edge is the ninth of ten that both reports print, in the same order.
        arcs = re.findall(rf"C1 {mark[in_edge]} -> Y {mark[out_edge]}\n.*?Ceff=(\S+)\n.*?input_net_transition = (\S+)"
                          rf".*?Delay = (\S+)", block, re.S)
        assert len(arcs) == len(edges)
        ceff, slew, printed = (float(value) for value in arcs[edges.index(enabled[0])])
        assert printed * 1e-9 == pytest.approx(delay, rel=1e-6, abs=0)
        expected = bilinear(*liberty_table("sg13g2_a221oi_1", "Y", "C1", "!A1&!A2&!B1&!B2", table), slew * 1e-9,
                            ceff * 1e-12)
        assert delay == pytest.approx(expected, rel=1e-4, abs=0)
        untied = bilinear(*liberty_table("sg13g2_a221oi_1", "Y", "C1", "", table), slew * 1e-9, ceff * 1e-12)
        # The default arc's state is slower on the rising output: a default arc taken would show there.
        if out_edge == "rise":
            assert untied > 1.1 * expected


# FIGURES

def row(case, sink, error, kind="tcl"):
    return {"case": case, "class": "long", "corner": "tt_27", "kind": kind, "driver": "sg13g2_buf_8",
            "arc": "A positive_unate", "input_edge": "rise", "net_edges": ["rise"], "input_slew": 18.6e-12,
            "sink": sink, "stages": 1, "t50_reference": 100e-12, "sta": 100e-12 * (1 + error), "error": error,
            "cell": 60e-12, "wire": 40e-12, "slews": [(40e-12, 40e-12)]}


@pytest.mark.parametrize("errors, printed", [((0.09999, -0.02), "9.9990"), ((-0.02, -0.10001), "10.0010")])
def test_the_gated_figure_just_inside_and_just_past_the_bound(errors, printed):
    lines = []
    rows = [row("long_a", f"s{index}:B", error) for index, error in enumerate(errors)]
    rows += [row("long_a", "s0:B", 0.01, "spef_rising")]
    figures = sta.report(rows, "tt_27", lines.append)
    assert figures["tcl"] == pytest.approx(max(abs(error) for error in errors), rel=1e-12, abs=0)
    assert f"worst_pct_tcl = {printed}" in lines
    assert lines[-1] == f"worst_pct = {printed}"


def test_the_worst_is_taken_in_either_order():
    low, high = row("long_a", "s0:B", 0.03), row("long_a", "s1:B", -0.07)
    assert sta.worst([low, high]) is high and sta.worst([high, low]) is high
    with pytest.raises(sta.StaError):
        sta.worst([])


def test_spef_falling_is_printed_but_not_gated():
    lines = []
    rows = [row("long_a", "s0:B", 0.02), row("long_a", "s0:B", 0.01, "spef_rising"),
            row("long_a", "s0:B", -0.8, "spef_falling")]
    figures = sta.report(rows, "tt_27", lines.append)
    assert "worst_pct_spef_falling = 80.0000" in lines and lines[-1] == "worst_pct = 2.0000"
    assert figures["spef_falling"] == pytest.approx(0.8, rel=1e-12, abs=0)
    assert any("not gated" in line and "R30" in line for line in lines)


def test_a_gated_kind_with_no_path_fails():
    with pytest.raises(sta.StaError, match="no spef_rising path"):
        sta.report([row("long_a", "s0:B", 0.02)], "tt_27", print)


def test_a_repeated_path_runs_through_the_repeater():
    (path,) = [found for node, found in sta.paths(playback.stages(CASES["repeated_a"], CELLS, "rise"), CELLS).items()
               if node == "s0:A"]
    assert path.cells == [("drv/B", "drv/Y", None, "fall"), ("rep/A", "rep/X", "fall", "fall")]
    assert path.wires == [("in", "drv/B", None), ("drv/Y", "rep/A", "fall"), ("rep/X", "s0/A", "fall")]
    assert path.drivers == ["drv/Y", "rep/X"]
    assert sta.kind_of("spef", ["fall", "fall"]) == "spef_falling"
    assert sta.kind_of("spef", ["rise", "rise"]) == "spef_rising" and sta.kind_of("tcl", ["fall"]) == "tcl"


# BAD INPUT

LOG = """@annotation
Found 1 unannotated drivers.
 in
Found 0 partially unannotated drivers.
@slew 18.6
@edges drv/A drv/X
A -> X combinational
  ^ -> ^ 63.754000:63.754000
  v -> v 70.273000:70.273000
@dcalc drv/A drv/X
Library: cerise_tt_27
Cell: sg13g2_buf_8
Arc sense: positive_unate
Arc type: combinational
A ^ -> X ^
Delay = 0.063754
Slew = 0.040000
Driver waveform slew = 39.820950
.............................................

A v -> X v
Delay = 0.070273
Slew = 0.030000
Driver waveform slew = 31.849592
.............................................

@wire in drv/A
in -> drv/A wire
  ^ -> ^ 0.000000:0.000000
  v -> v 0.000000:0.000000
@wire drv/X s0/B
drv/X -> s0/B wire
  ^ -> ^ 0.000000:87.166626
  v -> v 0.000000:84.478165
@carried drv/X 39.820950 31.849592
@end
"""


def test_a_whole_log_reads_back():
    unannotated, slews = sta.read_log(LOG)
    assert unannotated == ["in"]
    (found,) = slews.values()
    assert sta.cell_arc(found, ("drv/A", "drv/X"), "rise", "rise") == (pytest.approx(63.754e-12, rel=1e-9, abs=0),
                                                                        pytest.approx(39.82095e-12, rel=1e-9, abs=0))
    assert sta.wire_arc(found, ("drv/X", "s0/B"), "fall") == pytest.approx(84.478165e-12, rel=1e-9, abs=0)
    assert found.carried["drv/X"]["fall"] == pytest.approx(31.849592e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("spoil, message", [
    (lambda log: log.replace("@end\n", ""), "no @end"),
    (lambda log: log.replace("Found 1 unannotated drivers.\n", ""), "no count"),
    (lambda log: log.replace("  ^ -> ^ 0.000000:87.166626\n", "  ^ -> ^ 0.000000:eighty\n"), "not a number"),
    (lambda log: log.replace("  v -> v 70.273000:70.273000\n", "  v -> v 70.273000:70.273000\n  what is this\n"),
     "unread line"),
    (lambda log: log.replace("Delay = 0.070273\n", ""), "no delay"),
    (lambda log: log.replace("@carried drv/X 39.820950 31.849592", "@carried drv/X 39.820950"), "garbled carried"),
    (lambda log: log.replace("Library: cerise_tt_27\n", "Library: cerise_tt_27\nLibrary: cerise_tt_27\n"), "printed 2 edges"),
])
def test_a_garbled_log_fails(spoil, message):
    with pytest.raises(sta.StaError, match=message):
        sta.read_log(spoil(LOG))


def test_a_missing_sink_or_a_delay_that_the_reports_disagree_on_fails():
    _, slews = sta.read_log(LOG.replace("@wire drv/X s0/B", "@wire drv/X s1/B").replace("drv/X -> s0/B", "drv/X -> s1/B"))
    (found,) = slews.values()
    with pytest.raises(sta.StaError, match="no single rise wire arc from drv/X to s0/B"):
        sta.wire_arc(found, ("drv/X", "s0/B"), "rise")
    _, slews = sta.read_log(LOG.replace("Delay = 0.063754", "Delay = 0.063854"))
    with pytest.raises(sta.StaError, match="report_dcalc gives 63.854000 ps, report_edges 63.754000 ps"):
        sta.cell_arc(next(iter(slews.values())), ("drv/A", "drv/X"), "rise", "rise")


def test_no_enabled_arc_or_two_fail():
    disabled = LOG.replace("A -> X combinational\n", "A -> X combinational\n  Disabled by constant\n")
    with pytest.raises(sta.StaError, match="0 enabled arcs"):
        sta.cell_arc(next(iter(sta.read_log(disabled)[1].values())), ("drv/A", "drv/X"), "rise", "rise")
    edges = LOG[LOG.index("A -> X combinational"):LOG.index("@dcalc")]
    block = LOG[LOG.index("Library:"):LOG.index("@wire in")]
    twice = LOG.replace(edges, edges + edges).replace(block, block + block)
    with pytest.raises(sta.StaError, match="2 enabled arcs"):
        sta.cell_arc(next(iter(sta.read_log(twice)[1].values())), ("drv/A", "drv/X"), "rise", "rise")


def test_a_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.run_sta("puts @end\n", tmp_path)


def test_an_opensta_warning_fails(tmp_path):
    script = lumped_script(tmp_path, 13.7e-15, 150e-12).replace("set way tcl", "set way tcl\nset_load 1 nowhere")
    with pytest.raises(sta.StaError, match="OpenSTA"):
        sta.run_sta(script, tmp_path)
    warned = lumped_script(tmp_path, 13.7e-15, 150e-12) + "get_ports nowhere\n"
    with pytest.raises(sta.StaError, match="Warning"):
        sta.run_sta(warned, tmp_path)


def test_an_unannotated_net_of_the_case_is_named():
    allowed = sta.unannotated_allowed(CELLS)(CASES["repeated_a"])
    assert allowed == {"in", "s0/Y", "s1/Y"}
    assert "drv/Y" not in allowed and "rep/X" not in allowed


def test_a_case_whose_cell_the_library_leaves_out_is_listed_or_fails(tmp_path):
    library = tmp_path / "cerise_tt_27.lib"
    library.write_text(LIBRARY.read_text().replace("cell (sg13g2_xnor2_1)", "cell (sg13g2_gone)"))
    listed = tmp_path / "pending"
    listed.write_text("cerise:liberty:sg13g2_xnor2_1/tt_27/present  left out by the last run: 6.1 % at 18.6 ps\n")
    lines = []
    kept = sta.linked(list(CASES.values()), library, "tt_27", lines.append, listed)
    users = sorted(name for name, case in CASES.items()
                   if "sg13g2_xnor2_1" in {cell for cell, _ in case.netlist.instances.values()})
    assert users and sorted(set(CASES) - {case.name for case in kept}) == users
    assert sorted(line.split()[4] for line in lines) == users
    assert all(line.endswith("needs sg13g2_xnor2_1, left out of the library at tt_27 and listed") for line in lines)
    listed.write_text("brief:miss:x  a miss of 1 %\n")
    with pytest.raises(sta.StaError, match="does not list"):
        sta.linked(list(CASES.values()), library, "tt_27", print, listed)


def test_the_summed_arcs_are_opensta_own_arrival_through_the_repeater(tmp_path):
    """repeated_a at tt_27, 18.6 ps, input falling: the bench's sum to s0:A against report_checks' arrival there."""
    case = CASES["repeated_a"]
    stages = playback.stages(case, CELLS, "fall")
    script = sta.case_script(case, "tt_27", "tcl", ROOT / "build", [stages], CELLS)
    script += ("set_input_transition 18.6 [get_ports in]\n"
               "report_checks -through s0/A -fall_from in -unconstrained -fields {input_pin} -digits 6\n")
    log = sta.run_sta(script, tmp_path)
    _, slews = sta.read_log(log)
    found = next(value for slew, value in slews.items() if abs(slew - 18.6e-12) < 1e-15)
    cells, wires, _ = sta.timed(found, sta.paths(stages, CELLS)["s0:A"], "fall")
    arrival = float(re.search(r"^\s*\S+\s+(\S+)\s+\^\s+s0/A \(sg13g2_xnor2_1\)", log, re.M)[1]) * PS
    assert cells + wires == pytest.approx(arrival, rel=0, abs=0.01 * PS)
    assert wires > 0.05 * (cells + wires)
