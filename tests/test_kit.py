"""The kit, its corners and its cell netlists (design review R11)."""

import re

import pytest

from cerise import characterise, kit as kitmod, logic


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
    ports = characterise.netlist_ports(kit.cell_spice)
    cells = logic.load_cells(ports=ports)
    assert sorted(cells) == sorted(kitmod.cell_names())
    for cell in cells.values():
        assert set(cell.pins) | {cell.output, "VDD", "VSS"} == set(ports[cell.name])
