import sys
from pathlib import Path

import pytest
import sympy
from hypothesis import HealthCheck, given, settings, strategies as st

from cerise import cases, kit as kitmod, logic
from cerise.formats import spef
from cerise.model import math as mathmod, moments, tree

sys.path.insert(0, str(Path(__file__).parent))
from test_model import NODE, grow  # noqa: E402

FLOAT, SYMBOLIC = mathmod.FloatMath(), mathmod.SymbolicMath()
FIXED = settings(derandomize=True, database=None, max_examples=80, deadline=None, suppress_health_check=[HealthCheck.too_slow])
CASES = Path(__file__).parent / "cases"
REPEATERS = logic.repeater_test(logic.load_cells(), {})


def net_roots(root):
    return tree.net_roots(root)


# INVARIANT 2

@FIXED
@given(st.lists(NODE, min_size=1, max_size=40))
def test_invariant_2_pi_keeps_c_and_the_moments(steps):
    """On drawn trees, each net's pi has y1 = C_near + C_far, and its own y2 (-R C_far^2) and y3 are the net's."""
    root = grow(steps)
    for net_root in net_roots(root):
        y1, y2, y3 = moments.moments(net_root, FLOAT)
        pi = moments.pi_model(y1, y2, y3, FLOAT)
        own = moments.pi_moments(pi, FLOAT)
        assert pi.near + pi.far == pytest.approx(y1, rel=1e-9, abs=1e-30)
        # y2 by a second path: the sum over resistors of R times the square of the C below it, from the tree's
        # own downstream capacitances (sum_i C_i T_i = sum_k R_k Cdown_k^2).
        net_root.propagate_downstream_capacitance(FLOAT)
        resistive = [node for node in tree.net_nodes(net_root)[1:] if isinstance(node, (tree.Wire, tree.PassTransistor))]
        assert -y2 == pytest.approx(sum(node.resistance * node.downstream_cap ** 2 for node in resistive), rel=1e-9, abs=1e-40)
        if pi.lumped:
            assert abs(y2) < moments.Y2_FLOOR or y2 == 0
            continue
        assert own[1] == pytest.approx(y2, rel=1e-9, abs=0)
        assert own[2] == pytest.approx(y3, rel=1e-9, abs=0)
        # A realisable pi: y2^2 <= y1 y3, so both capacitors lie within the total and R is positive.
        assert -1e-9 * y1 <= pi.near <= y1 * (1 + 1e-9) and 0 < pi.far <= y1 * (1 + 1e-9) and pi.resistance > 0


def test_y1_is_the_downstream_c_at_the_root():
    """y1 is the net's total C, which invariant 1 gives as the root's downstream C."""
    steps = [(0, "wire", 120.0, 7e-15, 0), (1, "via", 20.0, 0, 3e-12), (0, "wire", 55.5, 3.3e-15, 0),
             (2, "buffer", 900.0, 4e-15, 25e-12), (3, "pin", 0, 5e-15, 1e-12), (4, "wire", 13.0, 1.1e-15, 0)]
    root = grow(steps)
    root.propagate_downstream_capacitance(FLOAT)
    for net_root in net_roots(root):
        assert moments.moments(net_root, FLOAT)[0] == pytest.approx(net_root.downstream_cap, rel=1e-12, abs=0)


@pytest.mark.parametrize("name", ["tree_a", "repeated_b", "long_c"])
def test_backends_agree_on_a_case(name):
    """A case's nets in sympy Rationals and in floats: the same y1, y2 and y3 to 1e-12 relative, exact on the one side."""
    read = spef.read(CASES / f"{name}.spef").strict()
    exact = spef.build_trees(read, lambda driver, pin: (sympy.Integer(0), sympy.Integer(0)),
                             lambda cell, pin: sympy.Rational(3, 10 ** 15), REPEATERS)
    floats = spef.build_trees(read, lambda driver, pin: (0.0, 0.0), lambda cell, pin: 3e-15, REPEATERS)
    # The tree's values are floats from the file; sympy takes each as the Rational it is.
    for net in read.nets:
        exact_root, float_root = exact.built[net], floats.built[net]
        for node in tree.net_nodes(exact_root):
            for field in ("resistance", "capacitance"):
                if isinstance(getattr(node, field, None), float):
                    setattr(node, field, sympy.Rational(getattr(node, field)))
        found = moments.moments(exact_root, SYMBOLIC)
        assert all(isinstance(value, sympy.Rational) for value in found)
        for exact_value, float_value in zip(found, moments.moments(float_root, FLOAT)):
            assert float(exact_value) == pytest.approx(float_value, rel=1e-12, abs=0)


# CLOSED FORMS

def test_single_rc():
    """R then C: Y(s) = sC / (1 + sRC), so y1 = C, y2 = -R C^2, y3 = R^2 C^3; its pi is all far: C_near = 0."""
    root = tree.OutPin(500.0, 0.0)
    root.set_sink(tree.Wire(0, 0)).add_child(tree.Wire(1000.0, 0)).add_child(tree.InPin(1e-14))
    y1, y2, y3 = moments.moments(root, FLOAT)
    assert (y1, y2, y3) == (pytest.approx(1e-14, rel=1e-6, abs=0), pytest.approx(-1e3 * 1e-28, rel=1e-6, abs=0), pytest.approx(1e6 * 1e-42, rel=1e-6, abs=0))
    pi = moments.pi_model(y1, y2, y3, FLOAT)
    assert (pi.near, pi.resistance, pi.far) == (pytest.approx(0, abs=1e-27), pytest.approx(1000.0, rel=1e-6, abs=0), pytest.approx(1e-14, rel=1e-6, abs=0))


def test_one_wire_with_a_pin_in_symbols():
    """Wire(R, C) then a pin Cp: half of C at each end, so the far node holds C/2 + Cp behind R and
    y1 = C + Cp, y2 = -R (C + 2 Cp)^2 / 4, y3 = R^2 (C + 2 Cp)^3 / 8. A Wire that put all its C below R fails."""
    r, c, cp = sympy.symbols("R C Cp", positive=True)
    root = tree.OutPin(0, 0)
    root.set_sink(tree.Wire(0, 0)).add_child(tree.Wire(r, c)).add_child(tree.InPin(cp))
    y1, y2, y3 = moments.moments(root, SYMBOLIC)
    assert sympy.simplify(y1 - (c + cp)) == 0
    assert sympy.simplify(y2 + r * (c + 2 * cp) ** 2 / 4) == 0
    assert sympy.simplify(y3 - r ** 2 * (c + 2 * cp) ** 3 / 8) == 0
    pi = moments.pi_model(y1, y2, y3, SYMBOLIC)
    assert sympy.simplify(pi.far - (c + 2 * cp) / 2) == 0 and sympy.simplify(pi.resistance - r) == 0


def uniform_line(tmp_path, length_um=200.0):
    """A Metal1 wire of 20 pi segments (10 um each), built by the case builder, written and read as SPEF."""
    kit = kitmod.kit()
    technology = cases.techmod.read_lef(kit.tech_lef)
    net = cases.NetBuild("n0")
    net.pins += [("drv:X", "O", "sg13g2_buf_8"), ("s0:A", "I", "sg13g2_buf_8")]
    net.wire(technology, "drv:X", "Metal1", length_um, end="s0:A")
    lines = spef.header("line", "test")
    spef.write_dnet(lines, "n0", net.pins, net.caps, net.resistors)
    path = tmp_path / "line.spef"
    path.write_text("\n".join(lines))
    ohms, farads = technology.wire("Metal1", length_um)
    return spef.read(path).strict(), ohms, farads


def test_uniform_line_one_point_check(tmp_path):
    """A uniform line of 20 pi segments, no load: y2 = -R C^2 / 3 and y3 = 2 R^2 C^3 / 15 within 0.2 %.

    For a distributed line Y(s) = sqrt(sC/R) tanh(sqrt(sRC)), whose series in s gives
    y1 = C, y2 = -R C^2 / 3, y3 = 2 R^2 C^3 / 15. Twenty pi segments come within 0.07 % of both; the
    bound is 0.2 %, so that a wire whose C sits a few per cent off its ends fails.
    Its pi: C_far = y2^2 / y3 = (5/6) C, R_pi = -y3^2 / y2^3 = (12/25) R, C_near = C / 6.
    """
    read, ohms, farads = uniform_line(tmp_path)
    built = spef.build_trees(read, lambda driver, pin: (0.0, 0.0), lambda cell, pin: 0.0, REPEATERS)
    y1, y2, y3 = moments.moments(built.built["n0"], FLOAT)
    assert y1 == pytest.approx(farads, rel=1e-9, abs=0)
    assert y2 == pytest.approx(-ohms * farads ** 2 / 3, rel=2e-3, abs=0)
    assert y3 == pytest.approx(2 * ohms ** 2 * farads ** 3 / 15, rel=2e-3, abs=0)
    pi = moments.pi_model(y1, y2, y3, FLOAT)
    # Twenty segments put C_near 0.62 % above C / 6, since C_near is the small difference y1 - C_far.
    assert (pi.near, pi.resistance, pi.far) == (pytest.approx(farads / 6, rel=0.01, abs=0), pytest.approx(0.48 * ohms, rel=2e-3, abs=0),
                                                pytest.approx(5 * farads / 6, rel=2e-3, abs=0))


@pytest.mark.parametrize("y2", [0.0, 0.99e-30, -0.99e-30])
def test_below_the_floor_is_lumped(y2):
    pi = moments.pi_model(5e-15, y2, 1e-45, FLOAT)
    assert pi.lumped and (pi.near, pi.resistance, pi.far) == (5e-15, 0.0, 0.0)


@pytest.mark.parametrize("y2", [1.01e-30, -1.01e-30])
def test_just_above_the_floor_is_a_pi(y2):
    pi = moments.pi_model(5e-15, -abs(y2), 1e-45, FLOAT)
    assert not pi.lumped and pi.resistance > 0


def test_a_net_of_no_resistance_is_lumped():
    root = tree.OutPin(500.0, 0.0)
    hub = root.set_sink(tree.Wire(0, 0))
    hub.add_child(tree.InPin(2e-15))
    hub.add_child(tree.InPin(3e-15))
    pi = moments.pi_model(*moments.moments(root, FLOAT), FLOAT)
    assert pi.lumped and pi.near == pytest.approx(5e-15, rel=1e-6, abs=0)


def test_a_chain_of_ten_thousand_nodes_needs_no_recursion():
    limit = sys.getrecursionlimit()
    sys.setrecursionlimit(1000)
    try:
        root = tree.OutPin(0.0, 0.0)
        hub = root.set_sink(tree.Wire(0, 0))
        for _ in range(10000):
            hub = hub.add_child(tree.Wire(1.0, 1e-15))
        y1, y2, _ = moments.moments(root, FLOAT)
    finally:
        sys.setrecursionlimit(limit)
    # Closed form of the ladder: y2 = -sum C_i T_i, about -R C n^3 / 3 for n segments of R and C.
    assert y1 == pytest.approx(1e-11, rel=1e-6, abs=0) and y2 == pytest.approx(-1e-15 * 1e-15 * 1e4 ** 3 / 3, rel=1e-3, abs=0)


def test_a_node_that_cannot_stand_in_a_net_fails():
    root = tree.OutPin(0.0, 0.0)
    hub = root.set_sink(tree.Wire(0, 0))
    node = tree.Node(name="odd")
    hub._children.append(node)
    node.parent = hub
    with pytest.raises(ValueError, match="cannot stand inside a net"):
        moments.moments(root, FLOAT)


def test_all_c_at_the_far_end_leaves_no_near_capacitance():
    """Ten 100 ohm segments, 50 fF at the far end only: C_near is 0, never a negative residue, and C_far is y1."""
    numbers = mathmod.FloatMath()
    root = tree.OutPin(0.0, 0.0)
    hub = root.set_sink(tree.Wire(0, 0))
    for _ in range(10):
        hub = hub.add_child(tree.Wire(100.0, 0))
    hub.add_child(tree.InPin(50e-15))
    y1, y2, y3 = moments.moments(root, numbers)
    pi = moments.pi_model(y1, y2, y3, numbers)
    assert pi.near == 0.0 and pi.far == y1
    assert pi.resistance == pytest.approx(1000.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("share, snapped", [(0.5e-9, True), (2e-9, False), (-0.5e-9, False)])
def test_a_negative_near_capacitance_is_taken_as_zero_only_within_rounding(share, snapped):
    """y1 = 1 F, y2 = -1 s F, y3 chosen so that C_far = 1 + share: C_near = -share, snapped to 0 only when
    -1e-9 y1 <= C_near < 0."""
    numbers = mathmod.FloatMath()
    pi = moments.pi_model(1.0, -1.0, 1.0 / (1.0 + share), numbers)
    if snapped:
        assert pi.near == 0.0 and pi.far == 1.0
    else:
        assert pi.near == pytest.approx(-share, rel=1e-6, abs=0)
