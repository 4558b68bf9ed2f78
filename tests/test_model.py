from pathlib import Path

import pytest
import sympy
from hypothesis import HealthCheck, given, settings, strategies as st

from cerise import cases, kit as kitmod, logic, reduce
from cerise.formats import spef, verilog
from cerise.model import math as mathmod, tree

CASES = Path(__file__).parent / "cases"
FLOAT, SYMBOLIC = mathmod.FloatMath(), mathmod.SymbolicMath()
REPEATERS = logic.repeater_test(logic.load_cells(), {})
FIXED = settings(derandomize=True, database=None, max_examples=60, deadline=None, suppress_health_check=[HealthCheck.too_slow])


def case_trees(name, sink_cap=lambda cell, pin: 3e-15, model=lambda driver, pin: (800.0, 20e-12)):
    # A three-state output that the case's Verilog ties off is a load.
    off = reduce.three_state_off(verilog.read(CASES / f"{name}.v"), logic.load_cells())
    read = spef.read(CASES / f"{name}.spef", off=off).strict()
    forest = spef.build_trees(read, model, sink_cap, REPEATERS)
    return read, forest.roots, forest.built, forest.sinks


def case_names():
    return sorted(path.stem for path in CASES.glob("*.spef"))


# Trees drawn by hypothesis: each new node hangs under an earlier one.
NODE = st.tuples(st.integers(0, 10 ** 6), st.sampled_from(["wire", "via", "pin", "buffer"]),
                 st.floats(0.0, 5e3), st.floats(0.0, 50e-15), st.floats(0.0, 30e-12))


def grow(steps, to=float):
    """A tree from drawn steps; to() turns the fixed values into the backend's numbers."""
    root = tree.OutPin(to(500.0), to(10e-12), name="root")
    hubs = [root.set_sink(tree.Wire(to(10.0), to(1e-15), name="w0"))]
    for number, (parent, kind, ohms, farads, delay) in enumerate(steps, 1):
        hub = hubs[parent % len(hubs)]
        if kind == "wire":
            hubs.append(hub.add_child(tree.Wire(ohms, farads, name=f"w{number}")))
        elif kind == "via":
            via = hub.add_child(tree.PassTransistor(ohms, delay, name=f"v{number}"))
            hubs.append(via.set_sink(tree.Wire(ohms / 2, farads, name=f"w{number}")))
        elif kind == "pin":
            hub.add_child(tree.InPin(farads, delay, name=f"p{number}"))
        else:
            buffer = hub.add_child(tree.Buffer(farads, ohms, delay, name=f"b{number}"))
            hubs.append(buffer.set_sink(tree.Wire(ohms / 3, farads, name=f"w{number}")))
    for number, hub in enumerate(hubs):
        if not hub.children:
            hub.add_child(tree.InPin(to(2e-15), 0, name=f"leaf{number}"))
    return root


def check_invariant_1(root):
    root.propagate_downstream_capacitance(FLOAT)
    for net_root in tree.net_roots(root):
        total = tree.net_total_c(net_root, FLOAT)
        assert net_root.downstream_cap == pytest.approx(total, rel=1e-12, abs=1e-30), f"invariant 1 fails at {net_root!r}"


@pytest.mark.parametrize("name", case_names())
def test_invariant_1_root_downstream_c_on_cases(name):
    """Invariant 1 on every case: each net's root sees the net's total C (wire C in the SPEF plus sink pins).

    A Buffer ends the net above it, where its internal C is a sink C; the repeated cases cross one.
    """
    read, roots, built, _ = case_trees(name)
    for root in roots.values():
        check_invariant_1(root)
    for net_name, node in built.items():
        net = read.nets[net_name]
        pins = 3e-15 * len(net.sinks)
        assert node.downstream_cap == pytest.approx(sum(net.caps.values()) + pins, rel=1e-9, abs=0)
        assert sum(net.caps.values()) == pytest.approx(net.total_c, rel=1e-5, abs=0)


@FIXED
@given(st.lists(NODE, min_size=1, max_size=40))
def test_invariant_1_root_downstream_c_on_drawn_trees(steps):
    check_invariant_1(grow(steps))


@FIXED
@given(st.lists(NODE, min_size=1, max_size=30), st.integers(0, 10 ** 6), st.floats(1e-18, 100e-15))
def test_invariant_4_added_c_never_lowers_elmore(steps, where, extra):
    """Invariant 4: adding C at any node never lowers any sink's Elmore delay."""
    before = {sink.name: value for sink, value in tree.analyse(grow(steps), FLOAT).items()}
    root = grow(steps)
    nodes = [node for node in tree.walk(root) if isinstance(node, tree.Wire)]
    nodes[where % len(nodes)].add_child(tree.InPin(extra, 0))
    after = {sink.name: value for sink, value in tree.analyse(root, FLOAT).items()}
    for name, (stage, wire) in before.items():
        assert after[name][0] >= stage * (1 - 1e-12)
        assert after[name][1] >= wire * (1 - 1e-12)


def test_backends_agree_on_rationals():
    """The same tree with floats and with sympy Rationals gives the same Elmore to 1e-12 relative."""
    steps = [(0, "wire", 120.0, 7e-15, 0), (1, "via", 20.0, 0, 3e-12), (0, "wire", 55.5, 3.3e-15, 0),
             (2, "buffer", 900.0, 4e-15, 25e-12), (3, "pin", 0, 5e-15, 1e-12), (4, "wire", 13.0, 1.1e-15, 0)]
    floats = {sink.name: value for sink, value in tree.analyse(grow(steps), FLOAT).items()}
    exact_steps = [(p, k, sympy.Rational(repr(r)), sympy.Rational(repr(c)), sympy.Rational(repr(d))) for p, k, r, c, d in steps]
    exact = {sink.name: value for sink, value in tree.analyse(grow(exact_steps, lambda x: sympy.Rational(repr(x))), SYMBOLIC).items()}
    assert floats.keys() == exact.keys()
    for name, (stage, wire) in floats.items():
        assert float(exact[name][0]) == pytest.approx(stage, rel=1e-12, abs=0)
        assert float(exact[name][1]) == pytest.approx(wire, rel=1e-12, abs=0)
        assert isinstance(exact[name][0], sympy.Rational)


def test_two_sink_expression_in_symbols():
    """With Symbols, the Elmore of a two-sink tree is its hand-written form."""
    rd, d0, r1, c1, r2, c2, r3, c3, ca, cb, da = sympy.symbols("Rd d0 R1 C1 R2 C2 R3 C3 Ca Cb da")
    root = tree.OutPin(rd, d0)
    trunk = root.set_sink(tree.Wire(r1, c1))
    left = trunk.add_child(tree.Wire(r2, c2))
    right = trunk.add_child(tree.Wire(r3, c3))
    a = left.add_child(tree.InPin(ca, da, name="a"))
    b = right.add_child(tree.InPin(cb, 0, name="b"))
    found = tree.analyse(root, SYMBOLIC)
    total = c1 + c2 + c3 + ca + cb
    below = c1 / 2 + c2 + c3 + ca + cb
    hand_a = d0 + rd * total + r1 * below + r2 * (c2 / 2 + ca) + da
    hand_b = d0 + rd * total + r1 * below + r3 * (c3 / 2 + cb)
    assert sympy.simplify(found[a][0] - hand_a) == 0
    assert sympy.simplify(found[b][0] - hand_b) == 0
    assert sympy.simplify(found[a][1] - (hand_a - d0 - rd * total)) == 0


def direct_elmore(net, sink_caps):
    """Elmore at every node straight from the SPEF network: sum over k of C_k times the R shared by the paths to i and k."""
    below, order = net.children()
    parent = {child: (node, ohms) for node in order for child, ohms in below[node]}
    caps = {node: net.caps.get(node, 0.0) + sink_caps.get(node, 0.0) for node in order}
    paths = {}
    for node in order:
        path, at = set(), node
        while at in parent:
            path.add(at)
            at = parent[at][0]
        paths[node] = path
    return {i: sum(caps[k] * sum(parent[e][1] for e in paths[i] & paths[k]) for k in order) for i in order}


@pytest.mark.parametrize("name", case_names())
def test_elmore_from_tree_equals_direct_network(name):
    """The tree code's wire Elmore of every sink equals the direct SPEF-network sum to 1e-9 (a second, independent path)."""
    read, roots, built, sinks = case_trees(name)
    found = {}
    for root in roots.values():
        found.update({sink: value for sink, value in tree.analyse(root, FLOAT).items()})
    for net_name, net in read.nets.items():
        sink_caps = {pin: 3e-15 for pin in net.sinks}
        direct = direct_elmore(net, sink_caps)
        for pin in net.sinks:
            wire = found[sinks[pin]][1]
            assert wire == pytest.approx(direct[pin], rel=1e-9, abs=0), pin


def test_long_wire_one_point_check(tmp_path):
    """Far-end wire Elmore of 2 mm of Metal1 is R (C/2 + C_pin), within 0.1 %, by a hand calculation from the LEF.

    A median over many sinks would hide a wire whose C is lumped at one end; one point does not.

    The technology LEF gives Metal1 WIDTH 0.16, RESISTANCE RPERSQ 0.135, CAPACITANCE CPERSQDIST 3.49E-05 and
    EDGECAPACITANCE 3.16E-05 (pF). Hand: R = 0.135 / 0.16 * 2000 = 1687.5 ohm; C = (3.49e-5 * 0.16 + 2 * 3.16e-5)
    * 2000 pF = 137.568 fF; with a 5 fF pin, R (C/2 + C_pin) = 1687.5 * 73.784e-15 = 124.51 ps.
    """
    kit = kitmod.kit()
    technology = cases.techmod.read_lef(kit.tech_lef)
    net = cases.NetBuild("n0")
    net.pins += [("drv:X", "O", "sg13g2_buf_8"), ("s0:A", "I", "sg13g2_buf_8")]
    net.wire(technology, "drv:X", "Metal1", 2000.0, end="s0:A")
    lines = spef.header("wire", "test")
    spef.write_dnet(lines, "n0", net.pins, net.caps, net.resistors)
    path = tmp_path / "long_wire.spef"
    path.write_text("\n".join(lines))
    read = spef.read(path).strict()
    forest = spef.build_trees(read, lambda driver, pin: (0.0, 0.0), lambda cell, pin: 5e-15, REPEATERS)
    (root,) = forest.roots.values()
    wire = tree.analyse(root, FLOAT)[forest.sinks["s0:A"]][1]
    assert wire == pytest.approx(124.51e-12, rel=1e-3, abs=0)
