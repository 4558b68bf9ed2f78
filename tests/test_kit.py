import re

import pytest

from cerise import kit as kitmod, logic


def test_six_cells_use_only_lv_devices(kit):
    text = kit.cell_spice.read_text()
    for name in kitmod.cell_names():
        body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        assert body, name
        models = {[word for word in line.split() if "=" not in word][-1]
                  for line in body[0].splitlines()[1:-1] if line.strip() and not line.startswith("*")}
        assert models == {"sg13_lv_nmos", "sg13_lv_pmos"}, (name, models)


def test_model_lines_load_one_cornermoslv_section(kit):
    for corner in kitmod.corners().values():
        line = kit.model_lines(corner)
        assert line.count("\n") == 0
        assert line.endswith(f"cornerMOSlv.lib mos_{corner.process}")


def test_corners_are_the_specifications():
    corners = kitmod.corners()
    assert list(corners) == ["ff_m40", "tt_27", "ss_125"]
    assert (corners["ss_125"].vdd, corners["ss_125"].temp, corners["ss_125"].section) == (1.08, 125.0, "mos_ss")


def test_garbled_or_missing_limits_fail(tmp_path):
    with pytest.raises(kitmod.KitError, match="missing"):
        kitmod.corners(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("kind = \n")
    with pytest.raises(kitmod.KitError, match="cannot be read"):
        kitmod.corners(bad)
    other = tmp_path / "other.toml"
    other.write_text('kit = "nokit"\n')
    with pytest.raises(kitmod.KitError, match="nokit"):
        kitmod.corners(other)


def test_cells_toml_matches_the_netlists(kit):
    ports = kitmod.netlist_ports(kit.cell_spice)
    cells = logic.load_cells(ports=ports)
    assert sorted(cells) == sorted(kitmod.cell_names())
    for cell in cells.values():
        assert set(cell.pins) | {cell.output, "VDD", "VSS"} == set(ports[cell.name])


def limits(tmp_path, *corners):
    """A limits file of the given (name, vdd, temp) corners, each value written as TOML text."""
    text = 'kind = "models"\nkit = "ihp-sg13g2"\n'
    for name, vdd, temp in corners:
        text += f'\n[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = {vdd}\ntemp = {temp}\n'
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_a_corner_named_twice_fails(tmp_path):
    path = limits(tmp_path, ("tt_27", "1.2", "27"), ("tt_27", "1.08", "125"))
    with pytest.raises(kitmod.KitError, match=r"limits.toml names corner 'tt_27' twice"):
        kitmod.corners(path)


@pytest.mark.parametrize("vdd", ['"1.2"', "true", "0", "-1e-6", "-1.2", "nan", "inf"])
def test_a_supply_that_is_no_positive_number_fails(tmp_path, vdd):
    with pytest.raises(kitmod.KitError, match=r"limits.toml: corner tt_27 has vdd .*positive number"):
        kitmod.corners(limits(tmp_path, ("tt_27", vdd, "27")))


@pytest.mark.parametrize("vdd, volts", [("1e-6", 1e-6), ("1", 1.0), ("1.2", 1.2)])
def test_a_positive_supply_is_read(tmp_path, vdd, volts):
    assert kitmod.corners(limits(tmp_path, ("tt_27", vdd, "27")))["tt_27"].vdd == volts


@pytest.mark.parametrize("temp", ['"27"', '"hot"', "false", "nan"])
def test_a_temperature_that_is_no_number_fails(tmp_path, temp):
    with pytest.raises(kitmod.KitError, match=r"limits.toml: corner tt_27 has temp .*number of C"):
        kitmod.corners(limits(tmp_path, ("tt_27", "1.2", temp)))


@pytest.mark.parametrize("temp, degrees", [("-40", -40.0), ("0", 0.0), ("27.5", 27.5)])
def test_a_numeric_temperature_is_read(tmp_path, temp, degrees):
    assert kitmod.corners(limits(tmp_path, ("tt_27", "1.2", temp)))["tt_27"].temp == degrees


def test_a_corner_by_name():
    assert kitmod.corner("ss_125") == kitmod.corners()["ss_125"]
    with pytest.raises(kitmod.KitError) as error:
        kitmod.corner("nocorner")
    assert str(error.value) == "unknown corner 'nocorner'; the corners are ff_m40, tt_27, ss_125"


def test_an_unknown_corner_lists_the_files_corners_in_order(tmp_path):
    path = limits(tmp_path, ("b_2", "1.2", "27"), ("a_1", "1.2", "27"))
    assert kitmod.corner("a_1", path).name == "a_1"
    with pytest.raises(kitmod.KitError, match=r"^unknown corner 'c_3'; the corners are b_2, a_1$"):
        kitmod.corner("c_3", path)


@pytest.mark.parametrize("key, value", [("name", "5"), ("name", '""'), ("process", "true"), ("process", "1.2")])
def test_a_corner_name_or_process_that_is_no_name_fails(tmp_path, key, value):
    path = limits(tmp_path, ("tt_27", "1.2", "27"))
    text = path.read_text()
    path.write_text(text.replace('name = "tt_27"', f"name = {value}") if key == "name" else text.replace('process = "tt"', f"process = {value}"))
    with pytest.raises(kitmod.KitError, match=rf"limits.toml: a corner has {key} .*; it must be a name$"):
        kitmod.corners(path)


def test_a_garbled_cell_list_fails(tmp_path):
    assert kitmod.cell_names()[0] == "sg13g2_buf_8"
    limits = tmp_path / "limits.toml"
    with pytest.raises(kitmod.KitError, match="missing"):
        kitmod.cell_names(limits)
    for text in ("[library\n", "kind = 1\n", "[library]\ncells = []\n", "[library]\ncells = [1]\n", "[library]\ncells = 'x'\n"):
        limits.write_text(text)
        with pytest.raises(kitmod.KitError, match="limits file"):
            kitmod.cell_names(limits)


def test_cell_area_of_an_unknown_cell_fails(kit, tmp_path):
    assert kitmod.cell_area(kit.cell_lef, "sg13g2_buf_8") > 0
    with pytest.raises(kitmod.KitError, match="no SIZE for sg13g2_nocell"):
        kitmod.cell_area(kit.cell_lef, "sg13g2_nocell")
