import pytest

from cerise import kit as kitmod, tech
from cerise.units import FF, PF

LEF = """VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
LAYER Metal1
  TYPE ROUTING ;
  WIDTH 0.2 ;
  RESISTANCE RPERSQ 0.1 ;
  CAPACITANCE CPERSQDIST 2E-05 ;
  EDGECAPACITANCE 3E-05 ;
END Metal1
LAYER Via1
  TYPE CUT ;
  RESISTANCE 7 ;
END Via1
"""


def test_kit_metal1_by_hand():
    """Metal1: RPERSQ 0.135 / WIDTH 0.16 = 0.84375 ohm/um; 3.49e-5 * 0.16 + 2 * 3.16e-5 = 6.8784e-5 pF/um."""
    found = tech.read_lef(kitmod.kit().tech_lef)
    assert found.r_per_um("Metal1") == pytest.approx(0.84375, rel=1e-12, abs=0)
    assert found.c_per_um("Metal1") == pytest.approx(6.8784e-17, rel=1e-12, abs=0)
    assert found.via_r("Via1") == pytest.approx(20.0, rel=1e-6, abs=0)


def test_units_and_width(tmp_path):
    path = tmp_path / "t.lef"
    path.write_text(LEF)
    found = tech.read_lef(path)
    assert found.r_per_um("Metal1") == pytest.approx(0.5, rel=1e-6, abs=0)
    assert found.r_per_um("Metal1", width=0.4) == pytest.approx(0.25, rel=1e-6, abs=0)
    assert found.c_per_um("Metal1") == pytest.approx((2e-5 * 0.2 + 6e-5) * PF, rel=1e-6, abs=0)
    assert found.wire("Metal1", 10.0) == pytest.approx((5.0, 10 * 6.4e-5 * PF), rel=1e-6, abs=0)
    path.write_text(LEF.replace("DATABASE MICRONS 1000 ;", "DATABASE MICRONS 1000 ;\n  CAPACITANCE PICOFARADS 1000 ;"))
    assert tech.read_lef(path).c_per_um("Metal1") == pytest.approx(6.4e-5 * FF, rel=1e-6, abs=0)


def test_garbled_lefs_fail(tmp_path):
    path = tmp_path / "t.lef"
    with pytest.raises(tech.TechError, match="t.lef"):
        tech.read_lef(path)
    path.write_text(LEF.replace("  RESISTANCE RPERSQ 0.1 ;\n", ""))
    with pytest.raises(tech.TechError, match=r"t.lef: layer Metal1 has no RESISTANCE RPERSQ"):
        tech.read_lef(path).r_per_um("Metal1")
    path.write_text(LEF.replace("UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n", ""))
    with pytest.raises(tech.TechError, match="no UNITS"):
        tech.read_lef(path)
    path.write_text(LEF)
    with pytest.raises(tech.TechError, match="no layer Metal9"):
        tech.read_lef(path).r_per_um("Metal9")
    with pytest.raises(tech.TechError, match="is CUT"):
        tech.read_lef(path).r_per_um("Via1")
    with pytest.raises(tech.TechError, match="negative"):
        tech.read_lef(path).wire("Metal1", -1)


def test_wire_length_just_inside_and_just_past_zero(tmp_path):
    """Lengths of 0 and 0.5 um give R and C in proportion (0.5 ohm/um, 6.4e-17 F/um); -1e-6 um fails."""
    path = tmp_path / "t.lef"
    path.write_text(LEF)
    found = tech.read_lef(path)
    assert found.wire("Metal1", 0.0) == (0.0, 0.0)
    assert found.wire("Metal1", 0.5) == pytest.approx((0.25, 0.5 * 6.4e-17), rel=1e-12, abs=0)
    with pytest.raises(tech.TechError, match="Metal1 of negative length"):
        found.wire("Metal1", -1e-6)
