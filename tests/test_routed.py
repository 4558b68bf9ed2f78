import csv
from pathlib import Path

import numpy as np
import pytest

from cerise import logic, reduce
from cerise.formats import spef, verilog
from cerise.model import math as mathmod, tree

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "routed"
CELLS = logic.load_cells()
SINK_CAP = 2e-15  # F, every cell pin alike: the wire figures need no driver file


@pytest.fixture(scope="module")
def routed():
    return spef.read(FIXTURE / "routed.spef")


@pytest.fixture(scope="module")
def forest(routed):
    return spef.build_trees(routed, lambda driver, pin: (0.0, 0.0), lambda cell, pin: SINK_CAP,
                            logic.repeater_test(CELLS, {}), lambda pin: pin.cell in CELLS)


def test_every_net_is_read(routed):
    """The flow's 80 nets: none refused; every name is the design's, not a *NAME_MAP index."""
    assert len(routed.nets) == 80 and routed.refused == []
    names = [node for net in routed.nets.values() for node in [net.name, *net.pins]]
    assert not any(name.startswith("*") or "\\" in name for name in names)
    assert "blend_n[0]" in routed.nets


def test_totals_equal_the_declared_totals(routed):
    """Each net's caps, coupling grounded at factor 1, sum to its *D_NET total (OpenRCX writes six digits)."""
    for net in routed.nets.values():
        assert sum(net.caps.values()) == pytest.approx(net.total_c, rel=1e-5, abs=0), net.name
    assert sum(net.couplings for net in routed.nets.values()) == 708 - 450


def test_ports_and_cells_match_the_verilog(routed):
    """Every cell pin of the SPEF is a pin of that instance and cell in the flow's Verilog; ports keep their sense."""
    netlist = verilog.read(FIXTURE / "routed.v")
    for net in routed.nets.values():
        for pin in net.pins.values():
            if pin.port:
                assert netlist.ports[pin.node] == ("I" if pin.drives else "O")
            else:
                cell, pins = netlist.instances[pin.instance]
                assert cell == pin.cell and pins[pin.pin] == net.name
    assert sum(1 for net in routed.nets.values() if net.pins[net.driver].port) == 14


def test_every_net_is_built_with_none_unmodelled(routed, forest):
    assert forest.unmodelled == {} and forest.refused == []
    assert set(forest.built) == set(routed.nets)
    assert len(forest.sinks) == sum(len(net.sinks) for net in routed.nets.values())


def matrix_elmore(net, sink_cap):
    """Elmore at every node from the conductance matrix: T = G^-1 c, with the driver's node held at ground.

    G is the nodal conductance matrix of the net's resistors over every node but the driver's; c is each
    node's grounded capacitance plus its pin capacitance. A second calculation, sharing no code with the tree.
    """
    nodes = sorted({node for a, b, _ in net.resistors for node in (a, b)} - {net.driver})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in net.resistors:
        g = 1.0 / ohms
        for node in (a, b):
            if node in index:
                conductance[index[node], index[node]] += g
        if a in index and b in index:
            conductance[index[a], index[b]] -= g
            conductance[index[b], index[a]] -= g
    caps = np.zeros(len(nodes))
    for node, farads in net.caps.items():
        if node in index:
            caps[index[node]] += farads
    for node in net.sinks:
        pin = net.pins[node]
        caps[index[node]] += 0.0 if pin.port else sink_cap
    return dict(zip(nodes, np.linalg.solve(conductance, caps)))


def test_elmore_of_three_sinks_against_the_matrix_form(routed, forest):
    """The three sinks of largest wire Elmore in the fixture, each against G^-1 c to 1e-9 relative.

    A Buffer ends its net with its input capacitance, as a sink pin does, so the matrix takes SINK_CAP there too.
    """
    found = {}
    for root in forest.roots.values():
        found.update(tree.analyse(root, mathmod.FloatMath()))
    by_pin = {pin: found[node][1] for pin, node in forest.sinks.items()}
    largest = sorted(by_pin, key=by_pin.get, reverse=True)[:3]
    assert len(largest) == 3
    for pin in largest:
        (net,) = [net for net in routed.nets.values() if pin in net.sinks]
        assert by_pin[pin] == pytest.approx(matrix_elmore(net, SINK_CAP)[pin], rel=1e-9, abs=0), pin
        assert by_pin[pin] > 1e-13


def test_the_fixture_reduces_at_a_corner_with_no_refusal(tmp_path):
    """`reduce --spef` on the fixture at tt_27: exit 0, every net reduced, a row for every sink and both edges."""
    code = reduce.reduce_spef_file(FIXTURE / "routed.spef", ["tt_27"], ROOT / "build" / "drivers", tmp_path,
                                   FIXTURE / "routed.v", say=lambda text: None)
    assert code == 0
    with open(tmp_path / "tt_27" / "routed.nets.csv") as stream:
        nets = list(csv.DictReader(stream))
    assert len(nets) == 80 and {row["status"] for row in nets} == {"reduced"}
    with open(tmp_path / "tt_27" / "routed.elmore.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 2 * 145
    assert all(row["stage_elmore_ps"] and float(row["stage_elmore_ps"]) >= float(row["wire_elmore_ps"]) for row in rows)
    coupled = [row for row in rows if float(row["coupling_grounded_ff"]) > 0]
    assert coupled and all("coupling grounded at factor 1" in row["note"] for row in coupled)
