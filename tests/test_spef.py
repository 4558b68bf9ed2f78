import pytest

from cerise.formats import spef
from cerise.model import math as mathmod, tree
from cerise.units import PF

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
    (("*D_NET n0 0.003", "*D_NET"), "garbled \\*D_NET"),
    (("*I d:Y O", "*I d:Y I"), "driving pins"),
])
def test_garbled_spef_fails(tmp_path, change, said):
    with pytest.raises(spef.SpefError, match=said):
        read(tmp_path, GOOD.replace(*change))


def test_missing_file_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="cannot be read"):
        spef.read(tmp_path / "none.spef")


def dnet(name, driver, sink, total="0.001"):
    """A *D_NET text of one driver, one sink, a 1 fF cap at the sink and one resistor."""
    return (f"*D_NET {name} {total}\n*CONN\n*I {driver} O *D sg13g2_buf_8\n*I {sink} I *D sg13g2_buf_8\n"
            f"*CAP\n1 {sink} 0.001\n*RES\n1 {driver} {sink} 0.1\n*END\n")


# GOOD with a second net; its *D_NET is line 18.
TWO = GOOD + dnet("n1", "e:Y", "f:A")
HEADER = GOOD[:GOOD.index("*D_NET")]


@pytest.mark.parametrize("change, said", [
    (("1 n0:1 0.001", "1 n0:1 abc"), r"t\.spef:12: net n0: cap 1 'abc' is not a number"),
    (("1 n0:1 0.001", "1 n0:1 -0.001"), r"t\.spef:12: net n0: cap 1 -0.001 is not a finite number"),
    (("1 n0:1 0.001", "1 n0:1 nan"), r"t\.spef:12: net n0: cap 1 nan is not a finite number"),
    (("1 n0:1 0.001", "1 n0:1 inf"), r"t\.spef:12: net n0: cap 1 inf is not a finite number"),
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A x0.2"), r"t\.spef:16: net n0: resistor 2 'x0.2' is not a number"),
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A -0.2"), r"t\.spef:16: net n0: resistor 2 -0.2 is not a finite number"),
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A NaN"), r"t\.spef:16: net n0: resistor 2 NaN is not a finite number"),
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A -inf"), r"t\.spef:16: net n0: resistor 2 -inf is not a finite number"),
    (("*D_NET n0 0.003", "*D_NET n0 -0.003"), r"t\.spef:7: net n0: total C -0.003 is not a finite number"),
    (("*D_NET n0 0.003", "*D_NET n0 nan"), r"t\.spef:7: net n0: total C nan is not a finite number"),
    (("*D_NET n0 0.003", "*D_NET n0 inf"), r"t\.spef:7: net n0: total C inf is not a finite number"),
])
def test_bad_value_fails(tmp_path, change, said):
    with pytest.raises(spef.SpefError, match=said):
        read(tmp_path, GOOD.replace(*change))


@pytest.mark.parametrize("change, said", [
    (("*C_UNIT 1 PF", "*C_UNIT 0 PF"), r"t\.spef:5: \*C_UNIT scale '0' is not a positive number"),
    (("*T_UNIT 1 NS", "*T_UNIT -1 NS"), r"t\.spef:4: \*T_UNIT scale '-1' is not a positive number"),
    (("*R_UNIT 1 KOHM", "*R_UNIT 0 KOHM"), r"t\.spef:6: \*R_UNIT scale '0' is not a positive number"),
    (("*R_UNIT 1 KOHM", "*R_UNIT abc KOHM"), r"t\.spef:6: \*R_UNIT scale 'abc' is not a positive number"),
    (("*C_UNIT 1 PF", "*C_UNIT 1e PF"), r"t\.spef:5: \*C_UNIT scale '1e' is not a positive number"),
    (("*C_UNIT 1 PF", "*C_UNIT inf PF"), r"t\.spef:5: \*C_UNIT scale 'inf' is not a positive number"),
    (("*C_UNIT 1 PF", "*C_UNIT 1 PF\n*C_UNIT 1 FF"), r"t\.spef:6: second \*C_UNIT line \(first at line 5\)"),
    (("*C_UNIT 1 PF", "*C_UNIT 1 PF 2"), r"t\.spef:5: garbled \*C_UNIT line"),
])
def test_bad_unit_fails(tmp_path, change, said):
    with pytest.raises(spef.SpefError, match=said):
        read(tmp_path, GOOD.replace(*change))


@pytest.mark.parametrize("total", ["0.0030029", "0.0029971"])
def test_total_just_inside_the_tolerance_reads(tmp_path, total):
    net = read(tmp_path, GOOD.replace("*D_NET n0 0.003", f"*D_NET n0 {total}")).nets["n0"]
    assert net.total_c == pytest.approx(float(total) * PF)


@pytest.mark.parametrize("total", ["0.0030031", "0.0029969"])
def test_total_just_past_the_tolerance_fails(tmp_path, total):
    with pytest.raises(spef.SpefError, match=r"t\.spef:7: net n0: declared total C .* differs from its caps' sum"):
        read(tmp_path, GOOD.replace("*D_NET n0 0.003", f"*D_NET n0 {total}"))


@pytest.mark.parametrize("text, said", [
    (GOOD + GOOD[GOOD.index("*D_NET"):], r"t\.spef:18: net n0 is declared again \(first at line 7\)"),
    (GOOD.replace("*END\n", ""), r"t\.spef:7: net n0 has no \*END$"),
    (TWO.replace("*END\n", "", 1), r"t\.spef:7: net n0 has no \*END before the \*D_NET of line 17"),
    (TWO[:TWO.rindex("*END")], r"t\.spef:18: net n1 has no \*END$"),
    (TWO.replace("*D_NET n1 0.001", "*D_NET n1"), r"t\.spef:18: garbled \*D_NET line '\*D_NET n1'"),
    (TWO.replace("*D_NET n1 0.001", "*D_NET n1 abc"), r"t\.spef:18: net n1: total C 'abc' is not a number"),
    (TWO.replace("*D_NET n1 0.001", "*D_NET n1 0.001 x"), r"t\.spef:18: garbled \*D_NET line"),
    (GOOD.replace("*I s:A I", "*I s:A X"), r"t\.spef:10: net n0: pin s:A has direction X; give I, O or B"),
    (GOOD.replace("*CAP\n", "*I s:A I *D sg13g2_buf_4\n*CAP\n"), r"t\.spef:11: net n0: pin s:A is given twice"),
    (GOOD.replace("*I s:A I *D sg13g2_buf_8", "*I s:A I *D"), r"t\.spef:10: net n0: garbled \*CONN line"),
    (GOOD + "*CAP\n1 n0:1 0.001\n", r"t\.spef:18: \*CAP outside a \*D_NET"),
    (GOOD.replace("*END", "*END n0"), r"t\.spef:17: net n0: garbled \*END line"),
    (HEADER, r"t\.spef: no \*D_NET"),
])
def test_garbled_net_fails_at_its_line(tmp_path, text, said):
    with pytest.raises(spef.SpefError, match=said):
        read(tmp_path, text)


@pytest.mark.parametrize("change, said", [
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A 0.2\n3 d:Y s:A 0.3"), r"t\.spef:7: net n0: a resistor loop closes at node n0:1"),
    (("*I d:Y O", "*I d:Y I"), r"t\.spef:7: net n0 has 0 driving pins; one is needed"),
    (("*I s:A I", "*I s:A B"), r"t\.spef:7: net n0 has 2 driving pins; one is needed"),
    (("1 n0:1 0.001", "1 n0:1 0.001\n3 n0:9 0.001"), r"t\.spef:7: net n0: node n0:9 is joined to the driver by no"),
])
def test_net_error_names_file_and_line(tmp_path, change, said):
    with pytest.raises(spef.SpefError, match=said):
        read(tmp_path, GOOD.replace(*change))


def trees(tmp_path, text):
    return spef.build_trees(read(tmp_path, text), lambda cell, pin: (0.0, 0.0), lambda cell, pin: 1e-15)


def test_net_driven_only_by_an_unreached_buffer_fails(tmp_path):
    # x drives a and is driven by b; y drives b and is driven by a: neither net has a root.
    text = HEADER + dnet("a", "x:Y", "y:A") + dnet("b", "y:Y", "x:A")
    with pytest.raises(spef.SpefError, match=r"t\.spef:7: net a is driven by a buffer that no net reaches"):
        trees(tmp_path, text)


def test_buffer_loop_fails(tmp_path):
    # r reaches x; x drives a to y; y drives b back to x.
    text = HEADER + dnet("r", "z:Y", "x:A") + dnet("a", "x:Y", "y:A") + dnet("b", "y:Y", "x:B")
    with pytest.raises(spef.SpefError, match=r"t\.spef:16: net a: buffers close a loop of nets a -> b -> a"):
        trees(tmp_path, text)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "t.spef"
    path.write_bytes(b"\xff\xfe\x00*D_NET")
    with pytest.raises(spef.SpefError, match=r"t\.spef: is not text"):
        spef.read(path)
