# ----------------------------------------------------------------------------
# place.py  Column pairing and CP-SAT placement of fingers
# ----------------------------------------------------------------------------

import itertools

import networkx as nx
from ortools.sat.python import cp_model

from . import model

ROWS       = ("n", "p")
SEED       = 1
WORK_LIMIT = 20.0     # CP-SAT deterministic time per pairing


class PlaceError(Exception):
    """Fingers that cannot be placed, or a solver run that found no placement."""


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def check_fingers(fingers):
    if not fingers:
        raise PlaceError("no fingers to place")
    for finger in fingers:
        if not isinstance(finger, model.Finger):
            raise PlaceError(f"not a finger: {finger!r}")
        if finger.kind not in ROWS:
            raise PlaceError(f"finger {finger.label} has kind {finger.kind!r}, expected n or p")


# ----------------------------------------------------------------------------
# Pairing into columns
# ----------------------------------------------------------------------------

def finger_key(finger):
    """Fingers with equal keys can swap columns without changing any cost.
    The device name is left out, so that the copies of an m > 1 device and
    equal parallel devices count once."""
    if finger is None:
        return ("",)
    return (finger.kind, finger.w, *sorted((finger.left, finger.right)))


def gate_pairings(gate, n_fingers, p_fingers):
    size = max(len(n_fingers), len(p_fingers))
    n_slots = n_fingers + [None] * (size - len(n_fingers))
    p_slots = p_fingers + [None] * (size - len(p_fingers))

    seen, options = set(), []
    for order in itertools.permutations(p_slots):
        pairs = list(zip(n_slots, order))
        signature = tuple(sorted((finger_key(n), finger_key(p)) for n, p in pairs))
        if signature in seen:
            continue
        seen.add(signature)
        options.append([model.Column(gate, n, p) for n, p in pairs])
    return options


def pairings(fingers):
    """Every distinct pairing of n and p fingers by gate net, as column lists.
    Gates keep their order of first appearance in the finger list."""
    check_fingers(fingers)
    groups = {}
    for finger in fingers:
        groups.setdefault(finger.gate, {"n": [], "p": []})[finger.kind].append(finger)

    per_gate = [gate_pairings(gate, sides["n"], sides["p"]) for gate, sides in groups.items()]
    return [list(itertools.chain.from_iterable(choice)) for choice in itertools.product(*per_gate)]


# ----------------------------------------------------------------------------
# Euler trail seed
# ----------------------------------------------------------------------------

def row_trail(columns, row):
    """Column indices and flips along Euler trails of one row's diffusion
    graph. A virtual net joins every odd net, and every component without one
    twice, so one circuit covers the fewest trails."""
    graph = nx.MultiGraph()
    for index, column in enumerate(columns):
        finger = column.finger(row)
        if finger is not None:
            graph.add_edge(finger.left, finger.right, key=index)
    if graph.number_of_edges() == 0:
        return []

    virtual = ("virtual",)
    joins = []
    for component in list(nx.connected_components(graph)):
        odd = sorted(net for net in component if graph.degree(net) % 2)
        joins += odd or [min(component)] * 2
    for number, net in enumerate(joins):
        graph.add_edge(virtual, net, key=(virtual, number))

    trail = []
    for start, end, key in nx.eulerian_circuit(graph, source=virtual, keys=True):
        if virtual not in (start, end):
            trail.append((key, start != columns[key].finger(row).left))
    return trail


def greedy_flip(previous, finger):
    if finger is None or previous is None:
        return False
    return finger.left != previous and finger.right == previous


def trail_order(columns, row):
    """Order from one row's trails, one-sided columns of the other row last,
    and the other row flipped greedily to abut where it can."""
    trail = row_trail(columns, row)
    placed = {index for index, _ in trail}
    trail += [(index, False) for index in range(len(columns)) if index not in placed]

    other = "p" if row == "n" else "n"
    order, flips, previous = [], [], None
    for index, flipped in trail:
        finger = columns[index].finger(other)
        other_flip = greedy_flip(previous, finger)
        if finger is not None:
            previous = finger.nets(other_flip)[1]
        order.append(index)
        flips.append((flipped, other_flip) if row == "n" else (other_flip, flipped))
    return order, flips


def hint_order(columns):
    candidates = [trail_order(columns, row) for row in ROWS]
    return min(candidates, key=lambda candidate: model.placement_cost(
        [columns[index] for index in candidate[0]], candidate[1]))


# ----------------------------------------------------------------------------
# CP-SAT model
# ----------------------------------------------------------------------------

def differs(literal, value):
    """Literal that is true when the flip variable differs from value."""
    return literal.Not() if value else literal


def add_row(cp, columns, row, arcs, position, flip):
    """Cut literals of one row by column. A run that ends before the row's
    last occupied column cuts the row at its last column."""
    side = ROWS.index(row)
    occupied = [index for index, column in enumerate(columns) if column.finger(row)]
    if not occupied:
        return {}

    last = {index: cp.NewBoolVar(f"last_{row}_{index}") for index in occupied}
    cp.AddExactlyOne(last.values())
    for index in occupied:
        for other in occupied:
            if other != index:
                cp.Add(position[index] >= position[other]).OnlyEnforceIf(last[index])

    cuts = {}
    for index in occupied:
        finger = columns[index].finger(row)
        end = cp.NewBoolVar(f"end_{row}_{index}")
        cuts[index] = cp.NewBoolVar(f"cut_{row}_{index}")
        cp.AddImplication(arcs[index + 1, 0], end)
        for other, column in enumerate(columns):
            if other == index:
                continue
            arc = arcs[index + 1, other + 1]
            neighbour = column.finger(row)
            if neighbour is None:
                cp.AddImplication(arc, end)
                continue
            for own, next_flip in itertools.product((False, True), repeat=2):
                if finger.nets(own)[1] != neighbour.nets(next_flip)[0]:
                    cp.AddBoolOr([arc.Not(), differs(flip[index][side], own),
                                  differs(flip[other][side], next_flip), end])
        cp.AddBoolOr([end.Not(), last[index], cuts[index]])
    return cuts


def build_model(columns):
    cp = cp_model.CpModel()
    count = len(columns)

    # order as a circuit through a start node 0
    arcs = {(i, j): cp.NewBoolVar(f"arc_{i}_{j}")
            for i in range(count + 1) for j in range(count + 1) if i != j}
    cp.AddCircuit([(i, j, literal) for (i, j), literal in arcs.items()])
    position = [cp.NewIntVar(0, count - 1, f"position_{index}") for index in range(count)]
    for j in range(count):
        cp.Add(position[j] == 0).OnlyEnforceIf(arcs[0, j + 1])
        for i in range(count):
            if i != j:
                cp.Add(position[j] == position[i] + 1).OnlyEnforceIf(arcs[i + 1, j + 1])

    # flips, with a constant where the row is empty
    flip = [[cp.NewBoolVar(f"flip_{row}_{index}") if column.finger(row) else cp.NewConstant(0)
             for row in ROWS] for index, column in enumerate(columns)]

    # cost
    row_cuts = [add_row(cp, columns, row, arcs, position, flip) for row in ROWS]
    boundaries = []
    for index in range(count):
        boundary = cp.NewBoolVar(f"boundary_{index}")
        for cuts in row_cuts:
            if index in cuts:
                cp.AddImplication(cuts[index], boundary)
        boundaries.append(boundary)
    # channel demand: the column span of every signal net, least weight
    spans = []
    for net, members in sorted(net_columns(columns).items()):
        if len(members) < 2:
            continue
        low = cp.NewIntVar(0, count - 1, f"low_{net}")
        high = cp.NewIntVar(0, count - 1, f"high_{net}")
        for index in members:
            cp.Add(low <= position[index])
            cp.Add(high >= position[index])
        spans.append(high - low)
    # pads: one per column, less one for every pair of neighbours on one gate
    shared = [arcs[i + 1, j + 1] for i in range(count) for j in range(count)
              if i != j and columns[i].gate == columns[j].gate]

    # lexicographic weights: boundaries, pads, row cuts, then span
    cut_weight = count * max(1, len(spans)) + 1
    pad_weight = cut_weight * (2 * count + 1)
    boundary_weight = pad_weight * (count + 1)
    cp.Minimize(boundary_weight * sum(boundaries) - pad_weight * sum(shared)
                + cut_weight * sum(cut for cuts in row_cuts for cut in cuts.values())
                + sum(spans))
    return cp, arcs, flip


def net_columns(columns):
    """Columns that each signal net touches, by gate or diffusion."""
    touched = {}
    for index, column in enumerate(columns):
        nets = {column.gate}
        for row in ROWS:
            finger = column.finger(row)
            if finger:
                nets.update((finger.left, finger.right))
        for net in nets - {"VGND", "VPWR"}:
            touched.setdefault(net, set()).add(index)
    return touched


def channel_span(placement):
    positions = net_columns(placement.columns)
    return sum(max(members) - min(members) for members in positions.values())


def add_hint(cp, columns, arcs, flip):
    order, flips = hint_order(columns)
    chain = [0] + [index + 1 for index in order] + [0]
    used = set(zip(chain, chain[1:]))
    for key, literal in arcs.items():
        cp.AddHint(literal, key in used)
    for index, flipped in zip(order, flips):
        for side, row in enumerate(ROWS):
            if columns[index].finger(row):
                cp.AddHint(flip[index][side], flipped[side])


# ----------------------------------------------------------------------------
# Solving
# ----------------------------------------------------------------------------

def make_placement(columns, flips):
    breaks, pads, row_breaks = model.placement_cost(columns, flips)
    return model.Placement(list(columns), list(flips), breaks=breaks, row_breaks=row_breaks, pads=pads)


def place_columns(columns, seed=SEED, work_limit=WORK_LIMIT):
    """Best order and flips found by CP-SAT for one pairing."""
    cp, arcs, flip = build_model(columns)
    add_hint(cp, columns, arcs, flip)

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = work_limit
    status = solver.Solve(cp)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlaceError(f"CP-SAT ended with status {solver.StatusName(status)}")

    successor = {i: j for (i, j), literal in arcs.items() if solver.BooleanValue(literal)}
    order, node = [], successor[0]
    while node != 0:
        order.append(node - 1)
        node = successor[node]
    flips = [tuple(bool(solver.BooleanValue(literal)) for literal in flip[index])
             for index in order]
    return make_placement([columns[index] for index in order], flips)


def cost(placement):
    return placement.breaks, placement.pads, placement.row_breaks, channel_span(placement)


def cheapest(placements):
    """Least cost, the earliest placement on a tie."""
    if not placements:
        raise PlaceError("no placement to choose from")
    return min(placements, key=cost)


def place(fingers, seed=SEED, work_limit=WORK_LIMIT):
    return cheapest([place_columns(columns, seed, work_limit) for columns in pairings(fingers)])
