import numpy as np
import pytest

from cerise import characterise, kit as kitmod, liberty, logic

CELLS = logic.load_cells(ports=kitmod.netlist_ports(kitmod.kit().cell_spice))


# WRITTEN CAPACITANCES

# Timing capacitances at two slews around the reference slew (96.6 ps), so that the written ones are interpolated.
AROUND = (40e-12, 200e-12)  # s
SHARE = (characterise.REFERENCE_SLEW - AROUND[0]) / (AROUND[1] - AROUND[0])


def made_up(cell):
    """A CellResult of one timing group and pin capacitances that differ by pin and edge, without ngspice."""
    slews, loads = (18.6e-12, characterise.REFERENCE_SLEW, 2507.4e-12), characterise.loads_for(cell)
    slew, load = np.meshgrid(slews, loads, indexing="ij")
    delay = 10e-12 + 1e3 * load + 0.1 * slew
    groups = [characterise.TimingGroup(cell.inputs[0], "positive_unate", "", {"rise": delay, "fall": 1.1 * delay},
                                       {"rise": 2 * delay, "fall": 2.2 * delay})]
    caps, timing = {}, {}
    for index, pin in enumerate(cell.pins):
        # The written rise_ and fall_capacitance are the timing capacitances: 9 fF must not reach the file.
        caps[pin] = {"capacitance": (2.1 + index) * 1e-15, "rise_capacitance": 9e-15, "fall_capacitance": 9e-15}
        timing[pin] = {"slews": list(AROUND), "rise": [(1.5 + index) * 1e-15, (1.9 + index) * 1e-15],
                       "fall": [(1.2 + index) * 1e-15, (2.4 + index) * 1e-15]}
    return characterise.CellResult(cell, slews, loads, groups, caps, [], [], timing)


def test_written_pin_capacitances_read_back_as_given(tmp_path):
    """ebufn_2 and nand2b_2 written by library_text and read back with the kit reader: each input's and the
    three-state output's capacitance is the full-swing one given, rise_ and fall_capacitance the timing
    capacitance given, interpolated at the reference slew."""
    assert 0 < SHARE < 1
    results = [made_up(CELLS[name]) for name in ("sg13g2_ebufn_2", "sg13g2_nand2b_2")]
    path = tmp_path / "cerise_tt_27.lib"
    path.write_text(liberty.library_text("cerise_tt_27", kitmod.corner("tt_27"), results,
                                         {result.cell.name: 10.0 for result in results}, "a test"))
    read = liberty.KitLibrary(path)
    seen = 0
    for result in results:
        cell = result.cell
        for pin in cell.inputs + [cell.output] * bool(cell.three_state):
            group = next(group for group in read.cell(cell.name).get_groups("pin") if str(group.args[0]) == pin)
            assert read.pin_capacitance(cell.name, pin) == pytest.approx(result.caps[pin]["capacitance"], rel=1e-5, abs=0)
            for edge in ("rise", "fall"):
                low, high = result.timing_caps[pin][edge]
                assert float(group[f"{edge}_capacitance"]) * read.cap == pytest.approx(
                    low + SHARE * (high - low), rel=1e-5, abs=0), (cell.name, pin, edge)
            seen += 1
    # A and TE_B and Z of ebufn_2, A_N and B of nand2b_2
    assert seen == 5


# KIT TIME UNITS

KIT_HEAD = """library (k) {
  time_unit : "UNIT";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  lu_table_template (t) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }
  cell (c) {
    pin (Y) {
      direction : output;
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (t) { index_1 ("1, 2"); index_2 ("0.01, 0.02"); values ("3, 4", "5, 6"); } }
    }
  }
}
"""


@pytest.mark.parametrize("unit, size", [("1ns", 1e-9), ("10ps", 10e-12), ("100ps", 100e-12), ("1ps", 1e-12),
                                        ("1us", 1e-6), ("10PS", 10e-12)])
def test_kit_time_unit_scales_slews_and_delays(tmp_path, unit, size):
    path = tmp_path / "k.lib"
    path.write_text(KIT_HEAD.replace("UNIT", unit))
    read = liberty.KitLibrary(path)
    assert read.time == pytest.approx(size, rel=1e-12, abs=0)
    slews, loads, values = read.delay_tables("c")[("A", "negative_unate", "rise")]
    assert slews == pytest.approx([size, 2 * size], rel=1e-9, abs=0)
    assert values == pytest.approx(np.array([[3, 4], [5, 6]]) * size, rel=1e-9, abs=0)
    assert loads == pytest.approx([0.01e-12, 0.02e-12], rel=1e-9, abs=0)


@pytest.mark.parametrize("unit", ["20ps", "1000ps", "10 ps", "10", "ps", ""])
def test_kit_time_unit_not_read_fails(tmp_path, unit):
    path = tmp_path / "k.lib"
    path.write_text(KIT_HEAD.replace("UNIT", unit))
    with pytest.raises(liberty.LibertyError, match="no time_unit, or one that is not read here"):
        liberty.KitLibrary(path)

