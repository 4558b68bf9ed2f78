"""Reading SPEF: units from the header, and garbled files that must fail."""

import pytest

from cerise.formats import spef
from cerise.model import math as mathmod, tree

GOOD = """*SPEF "IEEE 1481-1998"
*DESIGN "t"
*DELIMITER :
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*D_NET n0 0.003
*CONN
*I d:Y O *D sg13g2_buf_8
*I s:A I *D sg13g2_buf_8
*CAP
1 n0:1 0.001
2 s:A 0.002
*RES
1 d:Y n0:1 0.1
2 n0:1 s:A 0.2
*END
"""


def read(tmp_path, text):
    path = tmp_path / "t.spef"
    path.write_text(text)
    return spef.read(path)


def test_units_come_from_the_header(tmp_path):
    net = read(tmp_path, GOOD).nets["n0"]
    assert net.total_c == pytest.approx(3e-15)
    assert net.caps["s:A"] == pytest.approx(2e-15)
    assert net.resistors[1][2] == pytest.approx(200.0)
    roots, _, sinks = spef.build_trees(read(tmp_path, GOOD), lambda c, p: (0.0, 0.0), lambda c, p: 1e-15)
    wire = tree.analyse(roots["n0"], mathmod.FloatMath())[sinks["s:A"]][1]
    assert wire == pytest.approx(100 * 4e-15 + 200 * 3e-15)


@pytest.mark.parametrize("change, said", [
    (("*C_UNIT 1 PF\n", ""), "no \\*C_UNIT"),
    (("*T_UNIT 1 NS", "*T_UNIT 1 XS"), "unknown unit"),
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A 0.2\n3 n0:7 n0:8 0.1"), "joined to the driver by no resistor"),
    (("1 n0:1 0.001", "1 n0:1 0.001\n3 n0:9 0.001"), "joined to the driver by no resistor"),
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A 0.2\n3 d:Y s:A 0.3"), "resistor loop"),
    (("2 n0:1 s:A 0.2", "2 n0:1 x:B 0.2"), "unknown node x:B"),
    (("2 s:A 0.002", "2 s:A n1:1 0.002"), "coupling"),
    (("*D_NET n0 0.003", "*D_NET"), "no \\*D_NET"),
    (("*I d:Y O", "*I d:Y I"), "driving pins"),
])
def test_garbled_spef_fails(tmp_path, change, said):
    with pytest.raises(spef.SpefError, match=said):
        read(tmp_path, GOOD.replace(*change))


def test_missing_file_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="cannot be read"):
        spef.read(tmp_path / "none.spef")
