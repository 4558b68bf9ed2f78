class Node:
    """A node of the tree. parent is None at the root."""

    kind = "node"

    def __init__(self, name=None):
        self.name = name
        self.parent = None
        self.downstream_cap = None
        self.rc_delay = None

    @property
    def intrinsic(self):
        return 0

    @property
    def children(self):
        return []

    def _below(self):
        """The children, not copied: for walks that only read them."""
        return self.children

    def _adopt(self, child):
        if child.parent is not None:
            raise ValueError(f"{child.kind} {child.name or ''} already has a parent")
        if isinstance(child, OutPin):
            raise ValueError("an OutPin is a root and has no parent")
        child.parent = self
        return child

    def __repr__(self):
        return f"{self.kind}({self.name or ''})"


class _OneChild(Node):
    def __init__(self, name=None):
        super().__init__(name)
        self.sink = None

    def set_sink(self, child):
        if self.sink is not None:
            raise ValueError(f"{self.kind} {self.name or ''} already drives a node")
        self.sink = self._adopt(child)
        return child

    @property
    def children(self):
        return [self.sink] if self.sink is not None else []

    @property
    def intrinsic(self):
        return self.delay

    def _drive(self, math, seen):
        """Set downstream_cap (what the sink presents) and rc_delay = R x downstream_cap; return downstream_cap."""
        if self.sink is None:
            raise ValueError(f"{self.kind} {self.name or ''} drives nothing")
        self.downstream_cap = seen[self.sink]
        self.rc_delay = math.multiply(self.resistance, self.downstream_cap)
        return self.downstream_cap

    def propagate_downstream_capacitance(self, math):
        """What the parent sees, after setting downstream_cap and rc_delay on every node below."""
        return propagate(self, math)


class OutPin(_OneChild):
    """The driving cell's output: intrinsic delay (s) and drive resistance (ohm). A root."""

    kind = "OutPin"

    def __init__(self, resistance, delay, name=None):
        super().__init__(name)
        self.resistance, self.delay = resistance, delay

    def _step(self, math, seen):
        return self._drive(math, seen)


class Buffer(_OneChild):
    """A repeater: internal capacitance (F) seen by the net above, intrinsic delay (s) and drive resistance (ohm)."""

    kind = "Buffer"

    def __init__(self, internal_capacitance, resistance, delay, name=None):
        super().__init__(name)
        self.internal_capacitance, self.resistance, self.delay = internal_capacitance, resistance, delay

    def _step(self, math, seen):
        self._drive(math, seen)
        return self.internal_capacitance


class PassTransistor(_OneChild):
    """A series resistance (ohm) with an intrinsic delay (s, may be 0) and no capacitance: a via or via stack."""

    kind = "PassTransistor"

    def __init__(self, resistance, delay=0, name=None):
        super().__init__(name)
        self.resistance, self.delay = resistance, delay

    def _step(self, math, seen):
        return self._drive(math, seen)


class Wire(Node):
    """A wire segment as one pi: R (ohm) and C (F); its R drives C/2 and all below; upstream sees all of C."""

    kind = "Wire"

    def __init__(self, resistance, capacitance, name=None):
        super().__init__(name)
        self.resistance, self.capacitance = resistance, capacitance
        self._children = []

    @property
    def children(self):
        return list(self._children)

    def _below(self):
        return self._children

    def add_child(self, child):
        self._children.append(self._adopt(child))
        return child

    def propagate_downstream_capacitance(self, math):
        return propagate(self, math)

    def _step(self, math, seen):
        below = math.sum(seen[child] for child in self._children)
        self.downstream_cap = math.plus(math.divide(self.capacitance, 2), below)
        self.rc_delay = math.multiply(self.resistance, self.downstream_cap)
        return math.plus(below, self.capacitance)


class InPin(Node):
    """A load: sink capacitance (F) and intrinsic delay (s, may be 0). Unnamed, a node's grounded C from SPEF."""

    kind = "InPin"

    def __init__(self, capacitance, delay=0, name=None):
        super().__init__(name)
        self.capacitance, self.delay = capacitance, delay

    @property
    def intrinsic(self):
        return self.delay

    def propagate_downstream_capacitance(self, math):
        return self.capacitance

    def _step(self, math, seen):
        return self.capacitance


# DOWNSTREAM CAPACITANCE

def propagate(top, math, order=None):
    """Set downstream_cap and rc_delay on every node below top, children before parents; return what top's parent sees.

    A walk in reverse pre-order, so a chain of any length needs no deeper Python stack. order
    is walk(top) where the caller has it.
    """
    seen = {}
    for node in reversed(order or walk(top)):
        seen[node] = node._step(math, seen)
    return seen[top]


# NETS

def walk(root):
    """Every node below root, root first, crossing Buffers."""
    found, todo = [], [root]
    while todo:
        node = todo.pop()
        found.append(node)
        todo.extend(reversed(node._below()))
    return found


def net_nodes(root):
    """The nodes of root's net: root, then all below it down to and including the Buffers that end it."""
    found, todo = [root], list(reversed(root.children))
    while todo:
        node = todo.pop()
        found.append(node)
        if not isinstance(node, Buffer):
            todo.extend(reversed(node.children))
    return found


def net_sinks(root):
    """The named InPins and the Buffers that end root's net, in tree order."""
    return [node for node in net_nodes(root)[1:] if isinstance(node, Buffer) or (isinstance(node, InPin) and node.name)]


def net_total_c(root, math):
    """The net's total capacitance, summed node by node: wire C, InPin C and the internal C of the Buffers that end it."""
    parts = []
    for node in net_nodes(root)[1:]:
        if isinstance(node, Wire):
            parts.append(node.capacitance)
        elif isinstance(node, InPin):
            parts.append(node.capacitance)
        elif isinstance(node, Buffer):
            parts.append(node.internal_capacitance)
    return math.sum(parts)


def net_roots(root):
    """The roots of every net under a tree's root: the root itself and every Buffer."""
    return [root] + [node for node in walk(root) if isinstance(node, Buffer)]


# ELMORE

def stage_path(sink):
    """The nodes whose terms make a sink's stage delay, net root first.

    The path climbs from the sink to its net's root (an OutPin, or the Buffer that roots the
    net). A sink InPin adds its intrinsic delay; a Buffer as a sink adds none of its own
    terms, which belong to the net that it drives.
    """
    nodes = [sink] if isinstance(sink, InPin) else []
    node = sink.parent
    while node is not None:
        nodes.append(node)
        if isinstance(node, (OutPin, Buffer)):
            return nodes[::-1]
        node = node.parent
    raise ValueError(f"{sink!r} has no OutPin or Buffer above it")


def _terms(node, math):
    if node.rc_delay is None and not isinstance(node, InPin):
        raise ValueError(f"{node!r} has no rc_delay: propagate the downstream capacitance from the root first")
    parts = [node.intrinsic]
    if not isinstance(node, InPin):
        parts.append(node.rc_delay)
    return math.sum(parts)


def elmore(sink, math):
    """(stage Elmore, wire Elmore) of a sink, in s. Propagate the root's downstream capacitance first."""
    path = stage_path(sink)
    stage = math.sum(_terms(node, math) for node in path)
    wire = math.sum(_terms(node, math) for node in path[1:])
    return stage, wire


def analyse(root, math):
    """Propagate downstream capacitance from the root, then {sink: (stage, wire)} for every sink of every net.

    The root is an OutPin, or a Buffer whose net above was not built: it roots its own net.

    One pass, parents first: each node's stage sum is its parent's plus its own terms, so a
    sink costs no climb of its own. A Buffer closes the net above with its parent's sums and
    opens the net below with its own terms.
    """
    if not isinstance(root, (OutPin, Buffer)) or root.parent is not None:
        raise ValueError("a tree is rooted at an OutPin, or at a Buffer with no net above it")
    order = walk(root)
    propagate(root, math, order)
    # (stage, wire) sums through each node, in its own net
    sums, found = {}, {}
    for node in order:
        own = _terms(node, math)
        if node.parent is None:
            sums[node] = (own, math.sum([]))
            continue
        stage, wire = sums[node.parent]
        if isinstance(node, Buffer):
            found[node] = (stage, wire)
            sums[node] = (own, math.sum([]))
            continue
        sums[node] = (math.plus(stage, own), math.plus(wire, own))
        if isinstance(node, InPin) and node.name:
            found[node] = sums[node]
    return found
