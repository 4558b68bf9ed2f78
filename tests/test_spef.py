import sys

import pytest

from cerise import logic
from cerise.formats import spef
from cerise.model import math as mathmod, tree
from cerise.units import FF, PF

FLOAT = mathmod.FloatMath()
CELLS = logic.load_cells()
REPEATERS = logic.repeater_test(CELLS, {})

GOOD = """*SPEF "IEEE 1481-1998"
*DESIGN "t"
*DESIGN_FLOW "PIN_CAP NONE"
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


def read(tmp_path, text, only=None):
    path = tmp_path / "t.spef"
    path.write_text(text)
    return spef.read(path, only=only)


def strict(tmp_path, text):
    return read(tmp_path, text).strict()


def forest(tmp_path, text, ties=None, modelled=None, cap=1e-15):
    return spef.build_trees(read(tmp_path, text), lambda driver, pin: (0.0, 0.0), lambda cell, pin: cap,
                            logic.repeater_test(CELLS, ties or {}), modelled)


def test_units_come_from_the_header(tmp_path):
    net = strict(tmp_path, GOOD).nets["n0"]
    assert net.total_c == pytest.approx(3e-15, rel=1e-6, abs=0)
    assert net.caps["s:A"] == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert net.resistors[1][2] == pytest.approx(200.0, rel=1e-6, abs=0)
    built = forest(tmp_path, GOOD)
    wire = tree.analyse(built.roots["n0"], FLOAT)[built.sinks["s:A"]][1]
    assert wire == pytest.approx(100 * 4e-15 + 200 * 3e-15, rel=1e-6, abs=0)


# FILE ERRORS

@pytest.mark.parametrize("change, said", [
    (("*C_UNIT 1 PF\n", ""), "no \\*C_UNIT"),
    (("*T_UNIT 1 NS", "*T_UNIT 1 XS"), "unknown unit"),
    (("*D_NET n0 0.003", "*D_NET"), "garbled \\*D_NET"),
    (("*D_NET n0 0.003", "*D_NETX n0 0.003"), r"t\.spef:7: cannot read '\*D_NETX n0 0\.003' outside a net"),
    (("*DESIGN \"t\"", "*DESIGN \"t\"\nstray words"), r"t\.spef:3: cannot read 'stray words' outside a net"),
])
def test_garbled_file_fails(tmp_path, change, said):
    with pytest.raises(spef.SpefError, match=said):
        read(tmp_path, GOOD.replace(*change))


def test_missing_file_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="cannot be read"):
        spef.read(tmp_path / "none.spef")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "t.spef"
    path.write_bytes(b"\xff\xfe\x00*D_NET")
    with pytest.raises(spef.SpefError, match=r"t\.spef: is not text"):
        spef.read(path)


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


# NETS REFUSED

def dnet(name, driver, sink, total="0.001", driver_cell="sg13g2_buf_8", sink_cell="sg13g2_buf_8"):
    """A *D_NET text of one driver, one sink, a 1 fF cap at the sink and one resistor."""
    return (f"*D_NET {name} {total}\n*CONN\n*I {driver} O *D {driver_cell}\n*I {sink} I *D {sink_cell}\n"
            f"*CAP\n1 {sink} 0.001\n*RES\n1 {driver} {sink} 0.1\n*END\n")


# GOOD with a second net; its *D_NET is line 18.
TWO = GOOD + dnet("n1", "e:Y", "f:A")
HEADER = GOOD[:GOOD.index("*D_NET")]


@pytest.mark.parametrize("change, said", [
    (("1 n0:1 0.001", "1 n0:1 abc"), r"t\.spef:12: net n0 refused: cap 1 'abc' is not a number"),
    (("1 n0:1 0.001", "1 n0:1 -0.001"), r"t\.spef:12: net n0 refused: cap 1 -0.001 is not a finite number"),
    (("1 n0:1 0.001", "1 n0:1 nan"), r"t\.spef:12: net n0 refused: cap 1 nan is not a finite number"),
    (("1 n0:1 0.001", "1 n0:1 inf"), r"t\.spef:12: net n0 refused: cap 1 inf is not a finite number"),
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A x0.2"), r"t\.spef:16: net n0 refused: resistor 2 'x0.2' is not a number"),
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A -0.2"), r"t\.spef:16: net n0 refused: resistor 2 -0.2 is not a finite number"),
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A NaN"), r"t\.spef:16: net n0 refused: resistor 2 NaN is not a finite number"),
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A -inf"), r"t\.spef:16: net n0 refused: resistor 2 -inf is not a finite number"),
    (("2 n0:1 s:A 0.2", "2 n0:1 n0:1 0.2"), r"t\.spef:16: net n0 refused: resistor 2 joins node n0:1 to itself"),
    (("*D_NET n0 0.003", "*D_NET n0 -0.003"), r"t\.spef:7: net n0 refused: total C -0.003 is not a finite number"),
    (("*D_NET n0 0.003", "*D_NET n0 nan"), r"t\.spef:7: net n0 refused: total C nan is not a finite number"),
    (("*D_NET n0 0.003", "*D_NET n0 inf"), r"t\.spef:7: net n0 refused: total C inf is not a finite number"),
])
def test_bad_value_refuses_the_net(tmp_path, change, said):
    with pytest.raises(spef.SpefError, match=said):
        strict(tmp_path, GOOD.replace(*change))


@pytest.mark.parametrize("total", ["0.0030029", "0.0029971"])
def test_total_just_inside_the_tolerance_reads(tmp_path, total):
    net = strict(tmp_path, GOOD.replace("*D_NET n0 0.003", f"*D_NET n0 {total}")).nets["n0"]
    assert net.total_c == pytest.approx(float(total) * PF, rel=1e-6, abs=0)


@pytest.mark.parametrize("total", ["0.0030031", "0.0029969"])
def test_total_just_past_the_tolerance_refuses(tmp_path, total):
    with pytest.raises(spef.SpefError, match=r"t\.spef:7: net n0 refused: declared total C .* differs from its caps' sum"):
        strict(tmp_path, GOOD.replace("*D_NET n0 0.003", f"*D_NET n0 {total}"))


@pytest.mark.parametrize("text, said", [
    (GOOD.replace("*END\n", ""), r"t\.spef:7: net n0 refused: has no \*END$"),
    (TWO.replace("*END\n", "", 1), r"t\.spef:7: net n0 refused: has no \*END before the \*D_NET of line 17"),
    (TWO[:TWO.rindex("*END")], r"t\.spef:18: net n1 refused: has no \*END$"),
    (TWO.replace("*D_NET n1 0.001", "*D_NET n1 abc"), r"t\.spef:18: net n1 refused: total C 'abc' is not a number"),
    (GOOD.replace("*I s:A I", "*I s:A X"), r"t\.spef:10: net n0 refused: pin s:A has direction X; give I, O or B"),
    (GOOD.replace("*CAP\n", "*I s:A I *D sg13g2_buf_4\n*CAP\n"), r"t\.spef:11: net n0 refused: pin s:A is given twice"),
    (GOOD.replace("*I s:A I *D sg13g2_buf_8", "*I s:A I *D"), r"t\.spef:10: net n0 refused: garbled \*CONN line"),
    (GOOD.replace("*I s:A I *D sg13g2_buf_8", "*I s:A I"), r"t\.spef:10: net n0 refused: pin s:A names no cell"),
    (GOOD.replace("*END", "*END n0"), r"t\.spef:17: net n0 refused: garbled \*END line"),
    (GOOD.replace("2 n0:1 s:A 0.2", "2 n0:1 x:B 0.2"), r"t\.spef:16: net n0 refused: unknown node x:B"),
    (GOOD.replace("*D_NET", "*R_NET"), r"t\.spef:7: net n0 refused: is a \*R_NET, which is not read"),
    (GOOD.replace("*CAP\n", "*INDUC\n1 n0:1 s:A 1\n*CAP\n"), r"t\.spef:11: net n0 refused: cannot read '\*INDUC'"),
])
def test_garbled_net_is_refused_at_its_line(tmp_path, text, said):
    with pytest.raises(spef.SpefError, match=said):
        strict(tmp_path, text)


@pytest.mark.parametrize("text, said", [
    (GOOD + "*CAP\n1 n0:1 0.001\n", r"t\.spef:18: \*CAP outside a \*D_NET"),
    (HEADER, r"t\.spef: no \*D_NET"),
])
def test_garbled_structure_fails_the_file(tmp_path, text, said):
    with pytest.raises(spef.SpefError, match=said):
        read(tmp_path, text)


@pytest.mark.parametrize("change, said", [
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A 0.2\n3 d:Y s:A 0.3"), r"t\.spef:16: net n0 refused: a resistor loop closes at node s:A"),
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A 0.2\n3 n0:1 s:A 0.3"), r"t\.spef:17: net n0 refused: a resistor loop closes at node"),
    (("*I d:Y O", "*I d:Y I"), r"t\.spef:7: net n0 refused: has 0 drivers; one is needed"),
    (("*I s:A I", "*I s:A B"), r"t\.spef:10: net n0 refused: has 2 drivers: d:Y, s:A; one is needed"),
    (("1 n0:1 0.001", "1 n0:1 0.001\n3 n0:9 0.001"), r"t\.spef:13: net n0 refused: node n0:9 is joined to the driver by no"),
    (("2 n0:1 s:A 0.2", "2 n0:1 s:A 0.2\n3 n0:7 n0:8 0.1"), r"t\.spef:17: net n0 refused: node n0:7 is joined to the driver"),
])
def test_net_error_names_file_and_line(tmp_path, change, said):
    with pytest.raises(spef.SpefError, match=said):
        strict(tmp_path, GOOD.replace(*change))


def test_a_refused_net_leaves_the_others_read(tmp_path):
    """A bad net is listed with its line and cause; the nets before and after it are read."""
    text = TWO.replace("1 n0:1 0.001", "1 n0:1 abc") + dnet("n2", "g:Y", "h:A")
    found = read(tmp_path, text)
    assert list(found.nets) == ["n1", "n2"]
    (refusal,) = found.refused
    assert (refusal.net, refusal.where.endswith("t.spef:12"), refusal.cause) == ("n0", True, "cap 1 'abc' is not a number")


def test_a_net_declared_twice_is_refused_both_times(tmp_path):
    found = read(tmp_path, TWO + GOOD[GOOD.index("*D_NET"):] + dnet("n2", "g:Y", "h:A"))
    assert list(found.nets) == ["n1", "n2"]
    causes = sorted((refusal.where.rpartition("/")[2], refusal.cause) for refusal in found.refused)
    assert causes == [("t.spef:27", "is declared again (first at line 7); neither is read"),
                      ("t.spef:7", "is declared again later in the file; neither is read")]


@pytest.mark.parametrize("text, line, pin", [
    (GOOD + dnet("n1", "d:Y", "f:A"), "t.spef:20", "d:Y"),
    (GOOD + dnet("n1", "e:Y", "s:A"), "t.spef:21", "s:A"),
])
def test_a_pin_of_two_nets_refuses_both(tmp_path, text, line, pin):
    found = read(tmp_path, text)
    assert found.nets == {}
    causes = {refusal.net: (refusal.where.rpartition("/")[2], refusal.cause) for refusal in found.refused}
    assert causes["n1"] == (line, f"pin {pin} is also a pin of net n0")
    assert causes["n0"][1] == f"pin {pin} is also a pin of net n1"


@pytest.mark.parametrize("flow, said", [
    ('*DESIGN_FLOW "PIN_CAP INPUT_OUTPUT"', r"t\.spef:3: \*DESIGN_FLOW gives INPUT_OUTPUT; Cerise adds each pin's"),
    ('*DESIGN_FLOW "NAME_SCOPE LOCAL"', r"t\.spef:3: \*DESIGN_FLOW gives no PIN_CAP"),
    ("", r"t\.spef: no \*DESIGN_FLOW line"),
])
def test_pin_capacitance_in_the_file_fails(tmp_path, flow, said):
    with pytest.raises(spef.SpefError, match=said):
        read(tmp_path, GOOD.replace('*DESIGN_FLOW "PIN_CAP NONE"', flow))


def test_internal_nodes_with_coordinates(tmp_path):
    """write_spef -coordinates lists internal nodes as *N with their place; each must be a node of the net."""
    net = strict(tmp_path, GOOD.replace("*CAP\n", "*N n0:1 *C 1.5 2.5\n*CAP\n")).nets["n0"]
    assert "n0:1" in net.caps
    with pytest.raises(spef.SpefError, match=r"t\.spef:11: net n0 refused: unknown node x:1"):
        strict(tmp_path, GOOD.replace("*CAP\n", "*N x:1 *C 1.5 2.5\n*CAP\n"))


def test_a_disabled_three_state_output_is_a_load(tmp_path):
    """An ebufn_2 Z that the design disables is a load of the net; as the only driver it leaves the net undriven."""
    text = GOOD.replace("*I s:A I *D sg13g2_buf_8", "*I s:A I *D sg13g2_buf_8\n*I e:Z O *D sg13g2_ebufn_2").replace(
        "*CAP\n", "*CAP\n3 e:Z 0\n").replace("*RES\n", "*RES\n3 n0:1 e:Z 5\n")
    with pytest.raises(spef.SpefError, match=r"t\.spef:11: net n0 refused: has 2 drivers: d:Y, e:Z"):
        strict(tmp_path, text)
    net = spef.read(tmp_path / "t.spef", off={"e:Z"}).strict().nets["n0"]
    assert sorted(net.sinks) == ["e:Z", "s:A"] and net.driver == "d:Y"
    alone = GOOD.replace("*I d:Y O *D sg13g2_buf_8", "*I d:Y O *D sg13g2_ebufn_2")
    (tmp_path / "t.spef").write_text(alone)
    with pytest.raises(spef.SpefError, match=r"net n0 refused: has 0 drivers"):
        spef.read(tmp_path / "t.spef", off={"d:Y"}).strict()


def test_one_net_by_name(tmp_path):
    found = read(tmp_path, TWO, only="n1")
    assert list(found.nets) == ["n1"] and not found.refused
    with pytest.raises(spef.SpefError, match=r"t\.spef: no net n9"):
        read(tmp_path, TWO, only="n9")


# NAMES, PORTS AND COUPLING AS OPENRCX WRITES THEM

ROUTED = """*SPEF "ieee 1481-1999"
*DESIGN "r"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 a\\[0\\]
*2 y
*3 _10_
*4 _11_
*5 net7
*6 other

*PORTS
*1 I
*2 O

*D_NET *5 0.0053
*CONN
*P *1 I
*I *3:A I *D sg13g2_buf_8
*I *4:A0 I *D sg13g2_mux2_2
*CAP
1 *5:1 0.001
2 *3:A 0.0005 
3 *5:1 *6:2 0.002
4 *6:7 *3:A 0.0008
5 *4:A0 *6:3 0
6 *4:A0 0.001
*RES
1 *1 *5:1 10
2 *5:1 *3:A 20
3 *5:1 *4:A0 30
*END

*D_NET *2 0.001
*CONN
*I *3:X O *D sg13g2_buf_8
*P *2 O
*CAP
1 *2 0.001
*RES
1 *3:X *2 5
*END
"""


def test_name_map_ports_and_coupling(tmp_path):
    """Names are the design's; an input port drives, an output port is a load; couplings are grounded on this net's node."""
    found = strict(tmp_path, ROUTED)
    net = found.nets["net7"]
    assert set(net.pins) == {"a[0]", "_10_:A", "_11_:A0"}
    assert net.driver == "a[0]" and sorted(net.sinks) == ["_10_:A", "_11_:A0"]
    # Couplings 3 and 4 are grounded at factor 1, whichever end is written first; 5 is zero and skipped.
    assert net.caps["net7:1"] == pytest.approx(3e-15, rel=1e-6, abs=0)
    assert net.caps["_10_:A"] == pytest.approx(1.3e-15, rel=1e-6, abs=0)
    assert (net.couplings, net.coupling) == (2, pytest.approx(2.8e-15, rel=1e-6, abs=0))
    assert net.total_c == pytest.approx(sum(net.caps.values()), rel=1e-6, abs=0)
    assert found.ports == {"a[0]": "I", "y": "O"}
    assert found.nets["y"].sinks == ["y"]


def test_ports_in_trees(tmp_path):
    """The input port is an ideal source; the output port is a sink of no capacitance; both are said."""
    built = forest(tmp_path, ROUTED, cap=2e-15)
    notes = built.notes["net7"]
    assert "driven by input port a[0], an ideal source" in notes
    assert "coupling grounded at factor 1: 2 capacitors, 2.8 fF" in notes
    assert any("output port y: a load with no pin capacitance" == note for note in built.notes["y"])
    # _10_ is a buf_8 whose X drives y: a Buffer ends net7 and roots y.
    assert isinstance(built.sinks["_10_:A"], tree.Buffer) and built.built["y"] is built.sinks["_10_:A"]
    found = tree.analyse(built.roots["net7"], FLOAT)
    assert found[built.sinks["y"]][1] == pytest.approx(5 * 1e-15, rel=1e-6, abs=0)
    assert built.sinks["y"].capacitance == 0.0
    # Wire Elmore of _11_:A0: 10 ohm x all of net7, then 30 ohm x its own node.
    total = 5.3e-15 + 2e-15 + 2e-15
    assert found[built.sinks["_11_:A0"]][1] == pytest.approx(10 * total + 30 * (1e-15 + 2e-15), rel=1e-6, abs=0)


@pytest.mark.parametrize("change, said", [
    (("*4 _11_\n", ""), r"t\.spef:27: net net7 refused: name \*4 is not in the \*NAME_MAP"),
    (("*3 _10_\n", "*3 _10_\n*3 _12_\n"), r"\*NAME_MAP gives \*3 twice"),
    (("*2 O\n", "*2 X\n"), r"port \*2 has direction X"),
])
def test_garbled_names_and_ports_fail(tmp_path, change, said):
    with pytest.raises(spef.SpefError, match=said):
        strict(tmp_path, ROUTED.replace(*change))


@pytest.mark.parametrize("change, said", [
    (("3 *5:1 *6:2 0.002", "3 *5:1 *5:2 0.002"), r"net net7 refused: coupling cap 3 joins two nodes of this net"),
    (("3 *5:1 *6:2 0.002", "3 *6:1 *6:2 0.002"), r"net net7 refused: coupling cap 3 joins no node of this net"),
    (("3 *5:1 *6:2 0.002", "3 *5:1 *6:2 -0.002"), r"net net7 refused: coupling cap 3 -0.002 is not a finite number"),
    (("*P *1 I", "*P *1 O"), r"net net7 refused: port a\[0\] is O here and I in \*PORTS"),
    (("*P *2 O", "*P *2 B"), r"net y refused: port y is B here and O in \*PORTS"),
    (("*P *1 I", "*P *1 I\n*I *4:X O *D sg13g2_mux2_2"), r"net net7 refused: has 2 drivers: a\[0\], _11_:X"),
])
def test_routed_net_rules(tmp_path, change, said):
    with pytest.raises(spef.SpefError, match=said):
        strict(tmp_path, ROUTED.replace(*change))


def test_a_net_name_missing_from_the_name_map_is_refused(tmp_path):
    found = read(tmp_path, ROUTED.replace("*5 net7\n", ""))
    assert list(found.nets) == ["y"]
    (refusal,) = found.refused
    assert refusal.net == "*5" and refusal.cause == "name *5 is not in the *NAME_MAP"


def test_bidirectional_port_refused(tmp_path):
    text = ROUTED.replace("*1 I\n*2 O", "*1 B\n*2 O").replace("*P *1 I", "*P *1 B")
    with pytest.raises(spef.SpefError, match=r"net net7 refused: port a\[0\] is bidirectional"):
        strict(tmp_path, text)


# REPEATERS

def test_only_a_repeater_arc_joins_nets(tmp_path):
    """A mux2 whose instance drives another net ends its net as an InPin; a buf_8 A starts the next net."""
    text = (HEADER + dnet("a", "x:Y", "m:A0", sink_cell="sg13g2_mux2_2")
            + dnet("b", "m:X", "r:A", driver_cell="sg13g2_mux2_2") + dnet("c", "r:X", "z:A"))
    built = forest(tmp_path, text)
    assert isinstance(built.sinks["m:A0"], tree.InPin) and isinstance(built.sinks["r:A"], tree.Buffer)
    assert set(built.roots) == {"a", "b"} and built.built["c"] is built.sinks["r:A"]


def test_a_loop_of_gates_reads_without_recursion(tmp_path):
    """Gates looping back (as a sequential design does) are separate nets, each with its own root."""
    text = (HEADER + dnet("a", "g1:X", "g2:A0", driver_cell="sg13g2_mux2_2", sink_cell="sg13g2_mux2_2")
            + dnet("b", "g2:X", "g1:A0", driver_cell="sg13g2_mux2_2", sink_cell="sg13g2_mux2_2"))
    built = forest(tmp_path, text)
    assert set(built.roots) == {"a", "b"} and not built.refused


def test_a_loop_of_repeaters_is_refused_by_its_instances(tmp_path):
    text = HEADER + dnet("a", "r1:X", "r2:A") + dnet("b", "r2:X", "r1:A") + dnet("c", "q:Y", "s:A")
    built = forest(tmp_path, text)
    assert sorted(refusal.net for refusal in built.refused) == ["a", "b"]
    assert all("repeaters close a loop: " in refusal.cause and "r1" in refusal.cause and "r2" in refusal.cause
               for refusal in built.refused)
    assert set(built.roots) == {"c"}


def test_a_long_loop_is_named_once_and_cut(tmp_path):
    count = 25
    text = HEADER + "".join(dnet(f"n{k}", f"r{k}:X", f"r{(k + 1) % count}:A") for k in range(count))
    built = forest(tmp_path, text)
    assert len(built.refused) == count
    cause = built.refused[0].cause
    assert cause.count(" -> ") == spec_shown() and cause.endswith(f"({count} repeaters)")


def spec_shown():
    """Arrows in a cut loop's cause: between the first LOOP_SHOWN names, and one before the count."""
    return spef.LOOP_SHOWN


def test_a_net_below_an_unmodelled_net_is_rooted_at_its_buffer(tmp_path):
    """A repeater whose net above is not built roots its own net; analyse takes a Buffer root."""
    text = (HEADER + dnet("a", "x:Y", "r:A", driver_cell="sg13g2_dfrbpq_1") + dnet("b", "r:X", "z:A"))
    built = spef.build_trees(read(tmp_path, text), lambda driver, pin: (1000.0, 5e-12), lambda cell, pin: 1e-15,
                             REPEATERS, lambda pin: pin.cell != "sg13g2_dfrbpq_1")
    assert built.unmodelled == {"a": ["sg13g2_dfrbpq_1"]}
    root = built.roots["b"]
    assert isinstance(root, tree.Buffer) and root.parent is None
    stage, wire = tree.analyse(root, FLOAT)[built.sinks["z:A"]]
    # The net b: 100 ohm to a 1 fF cap at z:A plus its 1 fF pin.
    assert wire == pytest.approx(100 * 2e-15, rel=1e-6, abs=0) and stage == pytest.approx(5e-12 + 1000 * 2e-15 + 100 * 2e-15, rel=1e-6, abs=0)


def test_a_repeater_with_no_net_below_is_an_inpin(tmp_path):
    built = forest(tmp_path, GOOD)
    assert isinstance(built.sinks["s:A"], tree.InPin)


@pytest.mark.parametrize("ties, buffer", [({"e": {"TE_B": 0}}, True), ({"e": {"TE_B": 1}}, False), ({}, False)])
def test_ebufn_repeats_only_with_te_b_tied_low(tmp_path, ties, buffer):
    text = (HEADER + dnet("a", "x:Y", "e:A", sink_cell="sg13g2_ebufn_2")
            + dnet("b", "e:Z", "z:A", driver_cell="sg13g2_ebufn_2"))
    built = forest(tmp_path, text, ties=ties)
    assert isinstance(built.sinks["e:A"], tree.Buffer) is buffer
    assert set(built.roots) == ({"a"} if buffer else {"a", "b"})


def test_ebufn_te_b_ends_its_net(tmp_path):
    text = (HEADER + dnet("a", "x:Y", "e:TE_B", sink_cell="sg13g2_ebufn_2")
            + dnet("b", "e:Z", "z:A", driver_cell="sg13g2_ebufn_2"))
    built = forest(tmp_path, text, ties={"e": {"TE_B": 0}})
    assert isinstance(built.sinks["e:TE_B"], tree.InPin) and set(built.roots) == {"a", "b"}


def test_unmodelled_cell_is_listed_not_zeroed(tmp_path):
    """A net with a pin of a cell that Cerise has not measured is listed with that cell and not built."""
    text = HEADER + dnet("a", "x:Y", "k:D", sink_cell="sg13g2_dfrbpq_1") + dnet("b", "y:Y", "z:A")
    built = forest(tmp_path, text, modelled=lambda pin: pin.cell == "sg13g2_buf_8")
    assert built.unmodelled == {"a": ["sg13g2_dfrbpq_1"]}
    assert set(built.built) == {"b"} and "k:D" not in built.sinks


# NO RECURSION

def ladder_text(segments, stubs, ohms=10.0, femtofarads=2.0):
    """A net of `segments` equal pi segments (R, C: C/2 at each end) from d:X to s:A, and a one-segment stub at each
    inner node and the far end when stubs; every stub ends in a node of its own."""
    header = HEADER.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 KOHM", "*R_UNIT 1 OHM")
    caps, resistors = {}, []
    spine = ["d:X"] + [f"n0:{k}" for k in range(1, segments)] + ["s:A"]
    for a, b in zip(spine, spine[1:]):
        resistors.append((a, b))
    if stubs:
        for k, node in enumerate(spine[1:], 1):
            resistors.append((node, f"n0:{segments + k}"))
    for a, b in resistors:
        caps[a] = caps.get(a, 0.0) + femtofarads / 2
        caps[b] = caps.get(b, 0.0) + femtofarads / 2
    text = header + f"*D_NET n0 {sum(caps.values()):.12g}\n*CONN\n*I d:X O *D sg13g2_buf_8\n*I s:A I *D sg13g2_buf_8\n*CAP\n"
    text += "".join(f"{k} {node} {value:.12g}\n" for k, (node, value) in enumerate(caps.items(), 1))
    text += "*RES\n" + "".join(f"{k} {a} {b} {ohms:.12g}\n" for k, (a, b) in enumerate(resistors, 1)) + "*END\n"
    return text


@pytest.fixture
def default_recursion_limit():
    before = sys.getrecursionlimit()
    sys.setrecursionlimit(1000)
    yield
    sys.setrecursionlimit(before)


@pytest.mark.parametrize("stubs", [False, True])
def test_ten_thousand_nodes_against_the_uniform_ladder(tmp_path, default_recursion_limit, stubs):
    """Elmore at the far end of a 10,000-node chain, and of a 10,000-node tree, with the recursion limit at 1000.

    Chain: n equal pi segments of R and C, no load. Node k (0 at the driver) holds C/2 at node 0 and
    node n and C at the others; the path resistance shared by node k and the far end is k R, so
        Elmore(n) = sum_k C_k k R = R C (1 + 2 + ... + (n - 1)) + R C n / 2 = R C (n (n - 1) / 2 + n / 2) = R C n^2 / 2.
    Tree: the same spine of n = 5,000 segments with a one-segment stub (R, C) at each of nodes 1 to n.
    A stub at node k adds C at shared resistance k R (its own R is not on the spine), so
        Elmore(n) = R C n^2 / 2 + sum_{k=1..n} k R C = R C (n^2 / 2 + n (n + 1) / 2) = R C (n^2 + n / 2).
    """
    ohms, farads = 10.0, 2.0 * FF
    segments = 5000 if stubs else 10000
    built = forest(tmp_path, ladder_text(segments, stubs), cap=0.0)
    found = tree.analyse(built.roots["n0"], FLOAT)
    wire = found[built.sinks["s:A"]][1]
    n = segments
    closed = ohms * farads * (n * n + n / 2 if stubs else n * n / 2)
    assert wire == pytest.approx(closed, rel=1e-9, abs=0)
    assert len(read(tmp_path, ladder_text(segments, stubs)).nets["n0"].children()[1]) == 10001


def test_ten_thousand_nodes_in_sympy(default_recursion_limit):
    """The same chain in SymbolicMath with Rationals: exactly R C n^2 / 2."""
    sympy = pytest.importorskip("sympy")
    ohms, farads, n = sympy.Rational(10), sympy.Rational(2, 10 ** 15), 10000
    root = tree.OutPin(0, 0)
    hub = root.set_sink(tree.Wire(0, 0))
    for _ in range(n):
        hub = hub.add_child(tree.Wire(ohms, farads))
    sink = hub.add_child(tree.InPin(0, name="s"))
    assert tree.analyse(root, mathmod.SymbolicMath())[sink][1] == ohms * farads * n * n / 2


def test_a_thousand_repeaters_in_a_row(tmp_path, default_recursion_limit):
    """1,000 nets joined by 1,000 buf_8 repeaters: every net built, the last sink's stage Elmore its own net's."""
    count = 1000
    text = HEADER + "".join(dnet(f"n{k}", f"r{k}:X", f"r{k + 1}:A") for k in range(count))
    built = spef.build_trees(read(tmp_path, text), lambda driver, pin: (1000.0, 5e-12), lambda cell, pin: 1e-15,
                             REPEATERS)
    assert list(built.roots) == ["n0"] and len(built.built) == count
    found = tree.analyse(built.roots["n0"], FLOAT)
    # Each net: 100 ohm to a 1 fF cap at the repeater's input plus its 1 fF pin.
    assert found[built.sinks[f"r{count}:A"]] == (pytest.approx(5e-12 + 1000 * 2e-15 + 100 * 2e-15, rel=1e-6, abs=0), pytest.approx(100 * 2e-15, rel=1e-6, abs=0))
