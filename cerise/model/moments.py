import dataclasses

from . import tree

# A net whose |y2| is below this is a lumped C: an RC product under 1 fs for 1 fF.
Y2_FLOOR = 1e-30  # s F
ROUNDING = 1e-9  # of y1: a negative C_near this small is the subtraction's rounding


@dataclasses.dataclass
class Pi:
    """O'Brien and Savarino's pi of a net: C_near at the driver, R, C_far beyond it; lumped when R is 0."""

    near: object  # F
    resistance: object  # ohm
    far: object  # F
    lumped: bool = False


# ELECTRICAL NODES

def _electrical(root, math):
    """The net of root as electrical nodes, parents first: [(parent index or None, R to the parent, node C)].

    Node 0 is the driving point. A Wire is a resistor to a node of its own with C/2 at each end;
    a PassTransistor a resistor with no C; an InPin a capacitance on its parent's node; a Buffer
    that ends the net its internal capacitance there. The root's own resistance is the driver's,
    not the net's, and is left out.
    """
    nodes = [[None, 0, []]]
    at = {root: 0}
    todo = list(reversed(root._below()))
    parent_of = {child: root for child in root._below()}
    while todo:
        node = todo.pop()
        home = at[parent_of[node]]
        if isinstance(node, tree.Wire):
            nodes[home][2].append(math.divide(node.capacitance, 2))
            nodes.append([home, node.resistance, [math.divide(node.capacitance, 2)]])
            at[node] = len(nodes) - 1
        elif isinstance(node, tree.PassTransistor):
            nodes.append([home, node.resistance, []])
            at[node] = len(nodes) - 1
        elif isinstance(node, tree.InPin):
            nodes[home][2].append(node.capacitance)
            continue
        elif isinstance(node, tree.Buffer):
            nodes[home][2].append(node.internal_capacitance)
            continue
        else:
            raise ValueError(f"{node!r} cannot stand inside a net")
        for child in reversed(node._below()):
            parent_of[child] = node
            todo.append(child)
    return [(parent, resistance, math.sum(caps)) for parent, resistance, caps in nodes]


# PASSES

def _upward(nodes, values, math):
    """Each node's value plus those of every node below it: children before parents."""
    found = list(values)
    for index in range(len(nodes) - 1, 0, -1):
        parent = nodes[index][0]
        found[parent] = math.plus(found[parent], found[index])
    return found


def _downward(nodes, below, math):
    """Each node's sum over the resistors on its path of R times the resistor's below value: parents first."""
    found = [math.sum([])] * len(nodes)
    for index in range(1, len(nodes)):
        parent, resistance, _ = nodes[index]
        found[index] = math.plus(found[parent], math.multiply(resistance, below[index]))
    return found


# MOMENTS

def moments(root, math):
    """(y1, y2, y3): the first three moments of the driving-point admittance of root's net.

    Y(s) = y1 s + y2 s^2 + y3 s^3 + ..., with node capacitances C_i, the wire Elmore T_i of each node
    and, for each resistor k, S_k the sum of C_j T_j over the nodes j below it:
        y1 = sum C_i;  y2 = -sum C_i T_i;  y3 = sum C_i U_i, U_i = sum over the path to i of R_k S_k.
    Four passes over the nodes, two upward and two downward; no recursion.
    """
    nodes = _electrical(root, math)
    caps = [cap for _, _, cap in nodes]
    below = _upward(nodes, caps, math)
    elmore = _downward(nodes, below, math)
    weighted = _upward(nodes, [math.multiply(cap, time) for cap, time in zip(caps, elmore)], math)
    second = _downward(nodes, weighted, math)
    y1 = math.sum(caps)
    y2 = math.multiply(-1, math.sum([math.multiply(cap, time) for cap, time in zip(caps, elmore)]))
    y3 = math.sum([math.multiply(cap, path) for cap, path in zip(caps, second)])
    return y1, y2, y3


def pi_model(y1, y2, y3, math):
    """The O'Brien and Savarino pi: C_far = y2^2 / y3, R = -y3^2 / y2^3, C_near = y1 - C_far.

    A net with no resistance, or |y2| below Y2_FLOOR, is a lumped C: C_near = y1, R = 0, C_far = 0.
    """
    # The floor applies to numbers; moments in sympy Symbols give the pi as expressions.
    numeric = getattr(y2, "is_number", True)
    if y2 == 0 or y3 == 0 or (numeric and abs(float(y2)) < Y2_FLOOR):
        return Pi(y1, math.sum([]), math.sum([]), lumped=True)
    far = math.divide(math.multiply(y2, y2), y3)
    resistance = math.divide(math.multiply(-1, math.multiply(y3, y3)), math.multiply(y2, math.multiply(y2, y2)))
    near = math.plus(y1, math.multiply(-1, far))
    # C_near = y1 - y2^2 / y3 is never below 0 on an RC tree (Cauchy-Schwarz); with all C at the far end it is
    # 0, and the subtraction leaves a residue of either sign near 1e-28 F, which is taken as 0.
    if numeric and getattr(near, "is_number", True) and -ROUNDING * abs(float(y1)) <= float(near) < 0:
        near, far = math.sum([]), y1
    return Pi(near, resistance, far)


def pi_moments(pi, math):
    """(y1, y2, y3) of a pi itself: C_near + C_far, -R C_far^2, R^2 C_far^3."""
    far, resistance = pi.far, pi.resistance
    y1 = math.plus(pi.near, far)
    y2 = math.multiply(-1, math.multiply(resistance, math.multiply(far, far)))
    y3 = math.multiply(math.multiply(resistance, resistance), math.multiply(far, math.multiply(far, far)))
    return y1, y2, y3
