import random
from pathlib import Path

import pytest

from cerise.model import math as mathmod, tree
from cerise.spice import measure, pool

DECKS = Path(__file__).parent / "decks"
TREES, SEED = 12, 20261219


def drawn(seed):
    """A random RC tree: (root, [(a, b, ohm)], {node: F}, {sink InPin: node})."""
    rng = random.Random(seed)
    root = tree.OutPin(0.0, 0.0, name="n0")
    hubs = [(root.set_sink(tree.Wire(0.0, 0.0, name="n0")), "n0")]
    resistors, caps, sinks = [], {}, {}
    for number in range(1, rng.randint(5, 30)):
        hub, node = rng.choice(hubs)
        ohms, farads, name = rng.uniform(10, 2000), rng.uniform(1e-15, 50e-15), f"n{number}"
        wire = hub.add_child(tree.Wire(ohms, farads, name=name))
        resistors.append((node, name, ohms))
        for where in (node, name):
            caps[where] = caps.get(where, 0.0) + farads / 2
        hubs.append((wire, name))
    for wire, node in hubs:
        if not wire.children:
            farads = rng.uniform(1e-15, 10e-15)
            sinks[wire.add_child(tree.InPin(farads, name=node))] = node
            caps[node] = caps.get(node, 0.0) + farads
    return root, resistors, caps, sinks


def job(resistors, caps, sinks, elmore):
    longest = max(elmore.values())
    elements = [f"r{k} {a} {b} {ohms:.9g}" for k, (a, b, ohms) in enumerate(resistors)]
    elements += [f"c{k} {node} 0 {farads:.9g}" for k, (node, farads) in enumerate(caps.items())]
    measures = [f".meas tran t_{node} when v({node})={{v/2}} rise=1" for node in sinks.values()]
    step = longest / 4000
    deck = pool.fill((DECKS / "tree.sp").read_text(), ROOT="n0", TRISE=f"{step:.6g}", T0=f"{step:.6g}",
                     T1=f"{2 * step:.6g}", ELEMENTS="\n".join(elements), MEASURES="\n".join(measures),
                     TSTEP=f"{step:.6g}", TSTOP=f"{6 * longest:.6g}", TMAX=f"{step:.6g}")
    return pool.Job(deck, needs=("tin", *(f"t_{node}" for node in sinks.values())))


def test_elmore_is_never_below_t50(runner):
    """Invariant 3: on linear RC trees with a step source, Elmore is never below ngspice's 50 % delay.

    A fixed count of trees, drawn with a fixed seed, through the job pool.
    """
    numbers = mathmod.FloatMath()
    trees = [drawn(SEED + k) for k in range(TREES)]
    elmores = [{node: tree.analyse(root, numbers)[sink][1] for sink, node in sinks.items()} for root, _, _, sinks in trees]
    results = runner.run([job(resistors, caps, sinks, elmore) for (_, resistors, caps, sinks), elmore in zip(trees, elmores)])
    margins = []
    for elmore, result in zip(elmores, results):
        head = result["head"]
        for node, value in elmore.items():
            t50 = measure.cross_delay(head["tin"], head[f"t_{node}"])
            margins.append(((value - t50) / t50, node))
            assert value >= t50, f"invariant 3: Elmore {value:.4g} s below t50 {t50:.4g} s at {node}"
    low = min(margins)
    print(f"invariant 3: {TREES} trees, {len(margins)} sinks, smallest margin {100 * low[0]:.2f} % at {low[1]}")


def test_tree_deck_on_one_rc_against_hand(runner):
    """The tree deck itself: one resistor into one capacitor gives t50 = R C ln 2 (hand value 69.3 ps) within 0.5 %."""
    resistors, caps, sinks = [("n0", "n1", 1000.0)], {"n1": 100e-15}, {None: "n1"}
    (result,) = runner.run([job(resistors, caps, sinks, {"n1": 100e-12})])
    t50 = measure.cross_delay(result["head"]["tin"], result["head"]["t_n1"])
    assert t50 == pytest.approx(69.315e-12, rel=5e-3, abs=0)
