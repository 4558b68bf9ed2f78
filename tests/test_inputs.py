import numpy as np
import pytest

from cerise import cli, drivers, kit as kitmod, liberty, logic, reduce as reducemod
from cerise.prove import kit as kitbench

# SHIPPED LIBERTY

LIBRARY = """library (k) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  lu_table_template (t) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }
  cell (c1) {
    pin (Y) {
      direction : output;
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("1, 2", \\
          "3, 4"); }
        cell_fall (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("FALL"); } }
      timing () { related_pin : "B"; timing_sense : positive_unate; when : "A";
        cell_rise (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("5, 6", "7, 8"); } }
    }
  }
}
"""
GOOD = '1, 2", "3, 4'


def read(tmp_path, text):
    path = tmp_path / "k.lib"
    path.write_text(text)
    return liberty.KitLibrary(path).delay_tables("c1")


def test_a_good_table_is_read(tmp_path):
    tables = read(tmp_path, LIBRARY.replace("FALL", GOOD))
    slews, loads, values = tables[("A", "negative_unate", "fall")]
    assert slews == pytest.approx([0.1e-9, 0.2e-9], rel=1e-6, abs=0) and loads == pytest.approx([0.01e-12, 0.02e-12], rel=1e-6, abs=0)
    assert values == pytest.approx(np.array([[1e-9, 2e-9], [3e-9, 4e-9]]), rel=1e-6, abs=0)
    assert tables[("A", "negative_unate", "rise")][2] == pytest.approx(np.array([[1e-9, 2e-9], [3e-9, 4e-9]]), rel=1e-6, abs=0)


@pytest.mark.parametrize("values, says", [
    ('1, 2", "3, abc', r"values row 2 has 'abc', which is no number"),
    ('1, 2", "true, 4', r"values row 2 has 'true', which is no number"),
    ('1, 2", "3, ', r"values row 2 has '', which is no number"),
    ('1, 2", "3', r"values row 2 has 1 numbers; index_2 has 2"),
    ('1, 2", "3, 4, 5', r"values row 2 has 3 numbers; index_2 has 2"),
    ('1, 2', r"values has 1 rows; index_1 has 2"),
    ('1, 2", "3, 4", "5, 6', r"values has 3 rows; index_1 has 2"),
    ('1, 2", "3, nan', r"values row 2 has 'nan', which is not finite"),
    ('inf, 2", "3, 4', r"values row 1 has 'inf', which is not finite"),
    ('1, 2", "3, -inf', r"values row 2 has '-inf', which is not finite"),
])
def test_a_garbled_values_entry_fails_naming_file_cell_and_table(tmp_path, values, says):
    with pytest.raises(liberty.LibertyError, match=rf"k\.lib: c1 cell_fall from A \(negative_unate\): {says}$"):
        read(tmp_path, LIBRARY.replace("FALL", values))


@pytest.mark.parametrize("index, says", [
    ('index_1 ("0.1, 0.1")', r"index_1 does not rise strictly: 0.1, 0.1"),
    ('index_1 ("0.2, 0.1")', r"index_1 does not rise strictly: 0.2, 0.1"),
    ('index_2 ("0.02, 0.01")', r"index_2 does not rise strictly: 0.02, 0.01"),
    ('index_2 ("0.01, 0.010000001")', None),
    ('index_2 ("0.01, nan")', r"index_2 row 1 has 'nan', which is not finite"),
    ('index_1 ("0.1, x")', r"index_1 row 1 has 'x', which is no number"),
])
def test_an_index_that_does_not_rise_strictly_fails(tmp_path, index, says):
    key = index.split(" ")[0]
    table = f'cell_fall (t) {{ index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("{GOOD}"); }}'
    text = LIBRARY.replace('cell_fall (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("FALL"); }',
                           table.replace(f'{key} ("0.1, 0.2")' if key == "index_1" else f'{key} ("0.01, 0.02")', index))
    if says is None:
        assert read(tmp_path, text)[("A", "negative_unate", "fall")][1][1] == pytest.approx(0.010000001e-12, rel=1e-6, abs=0)
        return
    with pytest.raises(liberty.LibertyError, match=rf"k\.lib: c1 cell_fall from A \(negative_unate\): {says}$"):
        read(tmp_path, text)


def test_a_missing_values_entry_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match=r"k\.lib: c1 cell_fall from A \(negative_unate\): no values$"):
        read(tmp_path, LIBRARY.replace(' values ("FALL");', ""))


def test_a_garbled_when_table_names_its_state(tmp_path):
    text = LIBRARY.replace("FALL", GOOD).replace('"5, 6", "7, 8"', '"5, 6", "7, nan"')
    with pytest.raises(liberty.LibertyError, match=r"c1 cell_rise from B \(positive_unate, when A\): values row 2 has 'nan'"):
        read(tmp_path, text)


# DRIVER FILES OF PROVE KIT

CELLS = """[sg13g2_buf_8]
built = true
output = "X"
function = "A"
max_capacitance = 2.4
  [sg13g2_buf_8.pins.A]
  class = "data"
  sink = {}

[sg13g2_nand2b_2]
built = true
output = "Y"
function = "!(!A_N*B)"
max_capacitance = 0.6
  [sg13g2_nand2b_2.pins.A_N]
  class = "data"
  sink = {B = 1}
  [sg13g2_nand2b_2.pins.B]
  class = "data"
  sink = {A_N = 0}

[sg13g2_ebufn_2]
built = false
output = "Z"
function = "A"
three_state = "TE_B"
max_capacitance = 0.6
  [sg13g2_ebufn_2.pins.A]
  class = "data"
  sink = {TE_B = 1}
  [sg13g2_ebufn_2.pins.TE_B]
  class = "enable"
  sink = {A = 1}
"""
ARCS = {"sg13g2_buf_8": [("A", "positive_unate", "rise"), ("A", "positive_unate", "fall")],
        "sg13g2_nand2b_2": [("A_N", "positive_unate", "rise"), ("A_N", "positive_unate", "fall"),
                            ("B", "negative_unate", "rise"), ("B", "negative_unate", "fall")]}


def driver_files(tmp_path, leave_out=(), cells=None):
    """tmp_path/cells.toml and a driver file of each of its cells at tt_27, written by drivers.file_text.

    Built cells get every default arc with made-up fits over a wide slew and load range; the
    others get sink capacitances only. leave_out names (cell, arc) pairs or whole cells to omit.
    """
    cells_path = tmp_path / "cells.toml"
    cells_path.write_text(cells or CELLS)
    folder = tmp_path / "drivers" / "tt_27"
    folder.mkdir(parents=True)
    corner = kitmod.corner("tt_27")
    slews = [1e-13, 1e-10, 1e-7]
    for cell in logic.load_cells(cells_path).values():
        if cell.name in leave_out:
            continue
        caps = {pin: {"capacitance": 2e-15, "rise_capacitance": 2e-15, "fall_capacitance": 2e-15} for pin in cell.pins}
        loads = (0.0, 3e-12)
        delay = np.array([[20e-12 + slew / 4 + 3e3 * load for load in loads] for slew in slews])
        fits = [drivers.ArcFit(pin, sense, "", edge, [(slew, 20e-12 + slew / 4, 3e3, 1e-13) for slew in slews], loads,
                               delay, 2 * delay)
                for pin, sense, edge in ARCS.get(cell.name, []) if cell.built and (cell.name, (pin, sense, edge)) not in leave_out]
        timing = {pin: {"slews": slews, "rise": [1.5e-15] * len(slews), "fall": [1.6e-15] * len(slews)} for pin in cell.pins}
        (folder / f"{cell.name}.toml").write_text(drivers.file_text(cell, corner, caps, fits, slews, 1e-10, "a test",
                                                                    timing=timing))
    return tmp_path / "drivers", cells_path


def test_the_default_groups_are_the_cells_arcs_by_edge(tmp_path):
    table = logic.load_cells(driver_files(tmp_path)[1])
    for name, arcs in ARCS.items():
        assert kitbench.default_groups(table[name]) == set(arcs)


def test_every_group_of_every_built_cell_enters_the_gated_figure(kit, tmp_path):
    folder, cells_path = driver_files(tmp_path)
    lines = []
    worst = kitbench.bench("tt_27", folder, out=lines.append, cells_path=cells_path)
    groups = [line.split(" = ")[0].removeprefix("median_pct_") for line in lines if line.startswith("median_pct_")]
    assert groups == ["_".join([name, *arc]) for name in ("sg13g2_buf_8", "sg13g2_nand2b_2") for arc in ARCS[name]]
    assert lines[-1] == f"worst_median_pct = {worst:.4f}"


def test_a_built_cell_whose_driver_file_holds_no_arc_fails(tmp_path):
    folder, cells_path = driver_files(tmp_path, leave_out=[("sg13g2_buf_8", arc) for arc in ARCS["sg13g2_buf_8"]])
    with pytest.raises(kitbench.KitBenchError, match=r"tt_27/sg13g2_buf_8\.toml: sg13g2_buf_8 is built but its driver file holds no arc$"):
        kitbench.bench("tt_27", folder, out=lambda line: None, cells_path=cells_path)


@pytest.mark.parametrize("arc", ARCS["sg13g2_nand2b_2"])
def test_a_built_cell_lacking_one_arc_fails(tmp_path, arc):
    folder, cells_path = driver_files(tmp_path, leave_out=[("sg13g2_nand2b_2", arc)])
    with pytest.raises(kitbench.KitBenchError, match=rf"tt_27/sg13g2_nand2b_2\.toml: sg13g2_nand2b_2 has no driver model of arc {' '.join(arc)}$"):
        kitbench.bench("tt_27", folder, out=lambda line: None, cells_path=cells_path)


@pytest.mark.parametrize("name", ["sg13g2_buf_8", "sg13g2_nand2b_2"])
def test_a_built_cell_without_a_driver_file_fails(tmp_path, name):
    folder, cells_path = driver_files(tmp_path, leave_out=[name])
    with pytest.raises(kitbench.KitBenchError, match=rf"no driver file of built cell {name} in .*tt_27$"):
        kitbench.bench("tt_27", folder, out=lambda line: None, cells_path=cells_path)


def test_a_cell_not_built_may_have_no_arc_or_no_file(tmp_path):
    folder, cells_path = driver_files(tmp_path)
    assert [driver.cell for driver in kitbench.driver_models("tt_27", folder, cells_path)] == ["sg13g2_buf_8", "sg13g2_nand2b_2"]
    (folder / "tt_27" / "sg13g2_ebufn_2.toml").unlink()
    assert [driver.cell for driver in kitbench.driver_models("tt_27", folder, cells_path)] == ["sg13g2_buf_8", "sg13g2_nand2b_2"]


def test_a_driver_file_of_an_unknown_cell_or_a_second_file_of_a_cell_fails(tmp_path):
    folder, cells_path = driver_files(tmp_path)
    text = (folder / "tt_27" / "sg13g2_buf_8.toml").read_text()
    (folder / "tt_27" / "sg13g2_nocell.toml").write_text(text.replace('"sg13g2_buf_8"', '"sg13g2_nocell"'))
    with pytest.raises(kitbench.KitBenchError, match=r"sg13g2_nocell\.toml: cell sg13g2_nocell is not in .*cells\.toml$"):
        kitbench.driver_models("tt_27", folder, cells_path)
    (folder / "tt_27" / "sg13g2_nocell.toml").write_text(text)
    with pytest.raises(kitbench.KitBenchError, match=r"sg13g2_nocell\.toml: a second driver file of sg13g2_buf_8, after .*sg13g2_buf_8\.toml$"):
        kitbench.driver_models("tt_27", folder, cells_path)


# LEFT OUT BY A RUN

def left_out_files(tmp_path, rows, arc=False):
    """Driver files in which a run left out buf_8 (or nand2b_2's B negative_unate arc), and a pending list of rows."""
    error = "the input's 20-80 % time is 40.2 ps, not the table's 40 ps"
    if arc:
        gone = [("sg13g2_nand2b_2", one) for one in ARCS["sg13g2_nand2b_2"] if one[0] == "B"]
        folder, cells_path = driver_files(tmp_path, leave_out=gone)
        path = folder / "tt_27" / "sg13g2_nand2b_2.toml"
        path.write_text(path.read_text() + "\n".join(["[[left_out]]", 'related_pin = "B"', 'timing_sense = "negative_unate"',
                                                      f'error = "{error}"', ""]))
    else:
        folder, cells_path = driver_files(tmp_path, leave_out=[("sg13g2_buf_8", one) for one in ARCS["sg13g2_buf_8"]])
        cell = logic.load_cells(cells_path)["sg13g2_buf_8"]
        caps = {"A": {"capacitance": 2e-15, "rise_capacitance": 2e-15, "fall_capacitance": 2e-15}}
        text = drivers.file_text(cell, kitmod.corner("tt_27"), caps, [], (), 1e-10, "a test", left_out_cell=error)
        (folder / "tt_27" / "sg13g2_buf_8.toml").write_text(text)
    listed = tmp_path / "pending"
    listed.write_text("".join(f"{key}  left out by the last run: {error}\n" for key in rows))
    return folder, cells_path, listed


@pytest.mark.parametrize("key", ["cerise:liberty:sg13g2_buf_8/tt_27/present", "cerise:liberty:tt_27/present"])
def test_a_left_out_cell_on_the_list_is_passed_over_and_printed(tmp_path, key):
    folder, cells_path, listed = left_out_files(tmp_path, [key])
    lines = []
    models = kitbench.driver_models("tt_27", folder, cells_path, listed, out=lines.append)
    assert [driver.cell for driver in models] == ["sg13g2_nand2b_2"]
    assert lines == ["# left out of the library and listed: sg13g2_buf_8: the input's 20-80 % time is 40.2 ps, "
                     "not the table's 40 ps"]


@pytest.mark.parametrize("rows", [[], ["cerise:liberty:sg13g2_buf_8/*/present"], ["cerise:liberty:sg13g2_buf_8/ss_125/present"]])
def test_a_left_out_cell_not_on_the_list_by_its_own_row_fails(tmp_path, rows):
    folder, cells_path, listed = left_out_files(tmp_path, rows)
    with pytest.raises(kitbench.KitBenchError, match="sg13g2_buf_8/tt_27/present is not on"):
        kitbench.driver_models("tt_27", folder, cells_path, listed, out=lambda line: None)


def test_a_left_out_arc_on_the_list_is_passed_over_and_one_not_listed_fails(tmp_path):
    folder, cells_path, listed = left_out_files(tmp_path, ["brief:arc:sg13g2_nand2b_2/B/negative_unate/tt_27"], arc=True)
    lines = []
    models = kitbench.driver_models("tt_27", folder, cells_path, listed, out=lines.append)
    assert [driver.cell for driver in models] == ["sg13g2_buf_8", "sg13g2_nand2b_2"]
    assert lines == ["# left out of the library and listed: sg13g2_nand2b_2 B negative_unate: the input's 20-80 % time "
                     "is 40.2 ps, not the table's 40 ps"]
    listed.write_text("brief:arc:*  an arc left out, with its measured error\n")
    with pytest.raises(kitbench.KitBenchError, match="brief:arc:sg13g2_nand2b_2/B/negative_unate/tt_27 is not on"):
        kitbench.driver_models("tt_27", folder, cells_path, listed, out=lambda line: None)


def test_a_driver_file_of_another_corner_fails(tmp_path):
    folder, cells_path = driver_files(tmp_path)
    path = folder / "tt_27" / "sg13g2_buf_8.toml"
    path.write_text(path.read_text().replace('corner = "tt_27"', 'corner = "ss_125"'))
    with pytest.raises(kitbench.KitBenchError, match="a driver file of corner ss_125 in the folder of tt_27"):
        kitbench.driver_models("tt_27", folder, cells_path)


@pytest.mark.parametrize("change", [('cell = "sg13g2_buf_8"\n', ""), ('edge = "rise"', 'edge = "up"'),
                                    ("intrinsic_rise", "intrinsic_upward")])
def test_a_garbled_driver_file_fails_naming_it(tmp_path, change):
    folder, _ = driver_files(tmp_path)
    path = folder / "tt_27" / "sg13g2_buf_8.toml"
    path.write_text(path.read_text().replace(*change, 1))
    with pytest.raises(drivers.FitError, match=r"sg13g2_buf_8\.toml: (garbled driver file|cannot be read)"):
        drivers.Driver(path)


# UNKNOWN CORNERS

KNOWN = "the corners are ff_m40, tt_27, ss_125"


def test_prove_kit_refuses_an_unknown_corner(tmp_path, capsys):
    with pytest.raises(kitmod.KitError, match=rf"^unknown corner 'nocorner'; {KNOWN}$"):
        kitbench.bench("nocorner", tmp_path / "drivers", out=lambda line: None)
    assert cli.main(["prove", "kit", "--corner", "nocorner", "--build", str(tmp_path)]) == 2
    assert capsys.readouterr().err == f"cerise: unknown corner 'nocorner'; {KNOWN}\n"


def test_reduce_refuses_an_unknown_corner_before_writing(tmp_path):
    with pytest.raises(kitmod.KitError, match=rf"^unknown corner 'nocorner'; {KNOWN}$"):
        reducemod.reduce_all(tmp_path / "recipes.toml", tmp_path / "cases", tmp_path / "drivers", ["tt_27", "nocorner"],
                             tmp_path / "reduced", tmp_path / "cells.spice")
    assert list(tmp_path.iterdir()) == []


def test_a_corner_of_no_kit_process_fails():
    with pytest.raises(kitmod.KitError, match=r"^corner xx_27 has process 'xx'; the kit's Liberty files are for tt, ff, ss$"):
        kitmod.kit_liberty(None, kitmod.Corner("xx_27", "xx", 1.2, 27.0))
