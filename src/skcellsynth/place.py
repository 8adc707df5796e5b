# ----------------------------------------------------------------------------
# place.py  Pairing, order and flips of fingers in one CP-SAT model
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass

import networkx as nx
from ortools.sat.python import cp_model

from . import model
from .interrupt import solving

ROWS           = ("n", "p")
SEED           = 1
WORK_LIMIT     = (30.0, 5.0, 5.0)        # CP-SAT deterministic time for each term
TIE_LIMIT      = 16                      # tied placements handed on to compaction
TIE_WORK       = 1.0                     # CP-SAT deterministic time for each further tie
NAMES          = ("diffusion breaks", "cut boundaries", "poly contact pads")

# a cell that need not be core is placed with less work, and no proof
OTHER_WORK     = (5.0, 1.0, 1.0)
OTHER_TIES     = 4
OTHER_TIE_WORK = 0.5

# spread placements, for cells whose placements of least cost do not route
SPREAD_BREAKS  = 2                       # breaks allowed over the least count
SPREAD_WORK    = (2.0, 1.0, 0.5, 0.5)    # for the demand and then each term
SPREAD_TIES    = 2
SPREAD_NAMES   = ("track demand",) + NAMES


class PlaceError(Exception):
    """Fingers that cannot be placed, or a solver run that found no placement."""


@dataclass
class Placed:
    """The tied placements in the order the solver found them. status is
    OPTIMAL when the least cost was proved, FEASIBLE when the work limit
    ended the search first. complete is true when no further tie exists.
    A term whose search found nothing within its work limit has the status
    UNKNOWN and keeps the placement found before it, the Euler trail seed
    for the first term."""
    placements: list
    status: str
    cost: tuple                    # (breaks, boundaries, pads)
    complete: bool
    statuses: list                 # of each term in turn
    demand: int = None             # the least track demand, for spread placements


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
# Fingers, gates and columns
# ----------------------------------------------------------------------------

def finger_key(finger):
    """Fingers with equal keys can swap places without changing the cell.
    The device name is left out, so that the copies of an m > 1 device and
    equal parallel devices count once."""
    if finger is None:
        return ("",)
    return (finger.kind, finger.gate, finger.w, *sorted((finger.left, finger.right)))


def gate_columns(fingers):
    """Columns of each gate net, in order of first appearance: one for
    every finger of its larger row."""
    counts = {}
    for finger in fingers:
        counts.setdefault(finger.gate, {"n": 0, "p": 0})[finger.kind] += 1
    return {gate: max(sides.values()) for gate, sides in counts.items()}


def flip_choices(finger):
    """A finger with one net on both sides is never flipped."""
    return (False,) if finger.left == finger.right else (False, True)


def classes(fingers):
    """Fingers grouped by key, each group in input order."""
    groups = {}
    for index, finger in enumerate(fingers):
        groups.setdefault(finger_key(finger), []).append(index)
    return list(groups.values())


def first_pairing(fingers):
    """Columns that pair the fingers of each gate in input order."""
    columns = []
    for gate in gate_columns(fingers):
        n_side = [finger for finger in fingers if finger.gate == gate and finger.kind == "n"]
        p_side = [finger for finger in fingers if finger.gate == gate and finger.kind == "p"]
        size = max(len(n_side), len(p_side))
        n_side += [None] * (size - len(n_side))
        p_side += [None] * (size - len(p_side))
        columns += [model.Column(gate, n, p) for n, p in zip(n_side, p_side)]
    return columns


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


def trail_count(fingers, row):
    """Fewest diffusion strips that can hold one row's fingers: one per
    component of its diffusion graph, or half its odd nets where more."""
    graph = nx.MultiGraph()
    for finger in fingers:
        if finger.kind == row:
            graph.add_edge(finger.left, finger.right)
    return sum(max(1, sum(1 for net in component if graph.degree(net) % 2) // 2)
               for component in nx.connected_components(graph))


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


def seed_placement(fingers):
    columns = first_pairing(fingers)
    candidates = []
    for row in ROWS:
        order, flips = trail_order(columns, row)
        candidates.append(make_placement([columns[index] for index in order], flips))
    return min(candidates, key=cost)


# ----------------------------------------------------------------------------
# Cost of a drawn placement
# ----------------------------------------------------------------------------

def make_placement(columns, flips):
    placement = model.Placement(list(columns), [tuple(flip) for flip in flips])
    cuts = {row: model.row_cuts(placement.columns, placement.flips, row) for row in ROWS}
    placement.breaks = len(cuts["n"]) + len(cuts["p"])
    placement.boundaries = len(set(cuts["n"]) | set(cuts["p"]))
    placement.pads = model.pad_count(placement.columns)
    return placement


def cost(placement):
    """Diffusion breaks over both strips first, then the column boundaries
    cut in either strip, then the poly contact pads."""
    return placement.breaks, placement.boundaries, placement.pads


RAILS = ("VGND", "VPWR")


def terminal_positions(placement):
    """Positions of every terminal of each net other than the rails, on
    the half-column scale: the gate of column c at 2c + 1, the junctions on
    either side of it at 2c and 2c + 2."""
    found = {}
    for index, column in enumerate(placement.columns):
        found.setdefault(column.gate, []).append(2 * index + 1)
        for side, row in enumerate(ROWS):
            finger = column.finger(row)
            if finger is not None:
                left, right = finger.nets(placement.flips[index][side])
                found.setdefault(left, []).append(2 * index)
                found.setdefault(right, []).append(2 * index + 2)
    return {net: positions for net, positions in found.items() if net not in RAILS}


def track_demand(placement):
    """The largest number of nets with terminals on both sides of one gate
    or column boundary, a terminal at that place or not."""
    spans = [(min(positions), max(positions)) for positions in terminal_positions(placement).values()]
    places = range(1, 2 * len(placement.columns))
    return max((sum(1 for low, high in spans if low < place < high) for place in places), default=0)


def mirror(placement):
    flips = [tuple(flipped != (column.finger(row) is not None
                               and column.finger(row).left != column.finger(row).right)
                   for flipped, row in zip(flip, ROWS))
             for column, flip in zip(placement.columns, placement.flips)]
    return make_placement(placement.columns[::-1], flips[::-1])


# ----------------------------------------------------------------------------
# CP-SAT model
# ----------------------------------------------------------------------------

class Model:
    """Every finger gets a column and a flip. Fingers of one row take
    distinct columns, and an n and a p finger share one only on the same
    gate net. There are as many columns as the gates need, so the pairing
    follows from the columns. A join literal puts one finger of a row right
    of another with the net between them equal, and a cut is a finger that
    is neither joined on its right nor last in its row. Fingers of one class
    take columns from left to right in input order, so every placement has
    exactly one assignment."""

    def __init__(self, fingers):
        self.fingers = list(fingers)
        self.columns = gate_columns(self.fingers)
        self.count = sum(self.columns.values())
        self.classes = classes(self.fingers)
        self.rows = {row: [index for index, finger in enumerate(self.fingers) if finger.kind == row]
                     for row in ROWS}
        self.cp = cp_model.CpModel()
        self._beside = {}
        self.exact = False
        self._columns()
        self._joins()
        self._cost()

    def _columns(self):
        cp, count, fingers = self.cp, self.count, self.fingers
        self.column = [cp.NewIntVar(0, count - 1, f"column_{index}") for index in range(len(fingers))]
        self.flip = [cp.NewBoolVar(f"flip_{index}") if len(flip_choices(finger)) == 2 else cp.NewConstant(0)
                     for index, finger in enumerate(fingers)]
        for members in self.rows.values():
            if len(members) > 1:
                cp.AddAllDifferent([self.column[index] for index in members])

        # n and p fingers in one column are on one gate net
        self.paired = {}
        for n_index in self.rows["n"]:
            for p_index in self.rows["p"]:
                if fingers[n_index].gate != fingers[p_index].gate:
                    cp.Add(self.column[n_index] != self.column[p_index])
                    continue
                together = cp.NewBoolVar(f"pair_{n_index}_{p_index}")
                cp.Add(self.column[n_index] == self.column[p_index]).OnlyEnforceIf(together)
                cp.Add(self.column[n_index] != self.column[p_index]).OnlyEnforceIf(together.Not())
                self.paired[n_index, p_index] = together
        for gate in self.columns:
            pairs = [literal for (n_index, _), literal in self.paired.items() if fingers[n_index].gate == gate]
            sides = [sum(1 for index in self.rows[row] if fingers[index].gate == gate) for row in ROWS]
            if pairs:
                cp.Add(sum(pairs) == min(sides))

        # interchangeable fingers in input order
        for members in self.classes:
            for first, second in zip(members, members[1:]):
                cp.Add(self.column[first] + 1 <= self.column[second])

    def beside(self, first, second):
        """A literal that is true exactly when finger second takes the
        column right of finger first."""
        key = (first, second)
        if key not in self._beside:
            literal = self.cp.NewBoolVar(f"beside_{first}_{second}")
            self.cp.Add(self.column[second] == self.column[first] + 1).OnlyEnforceIf(literal)
            self.cp.Add(self.column[second] != self.column[first] + 1).OnlyEnforceIf(literal.Not())
            self._beside[key] = literal
        return self._beside[key]

    def _flip_is(self, index, flipped):
        """A literal true exactly when the finger's flip is flipped."""
        if len(flip_choices(self.fingers[index])) == 1:
            return self.cp.NewConstant(int(not flipped))
        return self.flip[index] if flipped else self.flip[index].Not()

    def make_exact(self):
        """Two fingers side by side with equal nets between them are joined,
        and two neighbouring columns on one gate share a pad, so that every
        term is the drawn count for every solution and not only for the
        least. The searches of least cost go faster without these clauses,
        and their least is the same, so they are added for the ties."""
        if self.exact:
            return
        for first, own, second, next_flip, join in self.join_parts:
            self.cp.AddBoolOr([self.beside(first, second).Not(), self._flip_is(first, not own),
                               self._flip_is(second, not next_flip), join])
        for first, second, literal in self.pad_parts:
            self.cp.AddImplication(self.beside(first, second), literal)
        self.exact = True

    def _joins(self):
        cp, fingers = self.cp, self.fingers
        self.joins = {}
        self.cut = {}
        self.join_parts = []
        for row, members in self.rows.items():
            outgoing = {index: [] for index in members}
            incoming = {index: [] for index in members}
            for first, second in itertools.permutations(members, 2):
                choices = [(own, next_flip) for own, next_flip in
                           itertools.product(flip_choices(fingers[first]), flip_choices(fingers[second]))
                           if fingers[first].nets(own)[1] == fingers[second].nets(next_flip)[0]]
                for own, next_flip in choices:
                    join = cp.NewBoolVar(f"join_{first}_{second}_{int(own)}{int(next_flip)}")
                    cp.Add(self.column[second] == self.column[first] + 1).OnlyEnforceIf(join)
                    cp.Add(self.flip[first] == int(own)).OnlyEnforceIf(join)
                    cp.Add(self.flip[second] == int(next_flip)).OnlyEnforceIf(join)
                    self.join_parts.append((first, own, second, next_flip, join))
                    outgoing[first].append(join)
                    incoming[second].append(join)
                    self.joins[first, second, own, next_flip] = join
            for literals in list(outgoing.values()) + list(incoming.values()):
                cp.AddAtMostOne(literals)

            # the last finger of the row is never cut
            last = {index: cp.NewBoolVar(f"last_{index}") for index in members}
            if members:
                cp.AddExactlyOne(last.values())
            for index in members:
                for other in members:
                    if other != index:
                        cp.Add(self.column[index] > self.column[other]).OnlyEnforceIf(last[index])
                cut = cp.NewBoolVar(f"cut_{index}")
                cp.AddBoolOr(outgoing[index] + [last[index], cut])
                cp.AddBoolOr([cut.Not(), last[index].Not()])
                for join in outgoing[index]:
                    cp.AddImplication(join, cut.Not())
                self.cut[index] = cut

    def _cost(self):
        cp, fingers = self.cp, self.fingers
        self.breaks = sum(len(members) - 1 for members in self.rows.values() if members) - sum(self.joins.values())
        for row, members in self.rows.items():
            if members:
                joined = [join for (first, _, _, _), join in self.joins.items() if fingers[first].kind == row]
                cp.Add(len(members) - sum(joined) >= trail_count(fingers, row))

        # a boundary cut in both rows counts once
        both = []
        for (n_index, p_index), together in self.paired.items():
            literal = cp.NewBoolVar(f"both_{n_index}_{p_index}")
            parts = [together, self.cut[n_index], self.cut[p_index]]
            cp.AddBoolAnd(parts).OnlyEnforceIf(literal)
            cp.AddBoolOr([part.Not() for part in parts] + [literal])
            both.append(literal)
        self.boundaries = sum(self.cut.values()) - sum(both)

        # neighbouring columns on one gate share a pad. Each column of a gate
        # holds one finger of its larger row, so those fingers stand for it.
        shared = []
        self.pad_parts = []
        for gate in self.columns:
            sides = [[index for index in self.rows[row] if fingers[index].gate == gate] for row in ROWS]
            anchors = max(sides, key=len)
            for first, second in itertools.permutations(anchors, 2):
                literal = cp.NewBoolVar(f"pad_{first}_{second}")
                cp.Add(self.column[second] == self.column[first] + 1).OnlyEnforceIf(literal)
                self.pad_parts.append((first, second, literal))
                shared.append(literal)
        self.pads = self.count - sum(shared)
        self.terms = (self.breaks, self.boundaries, self.pads)

    def demand(self):
        """The track demand of track_demand() as a variable."""
        cp, fingers = self.cp, self.fingers
        top = 2 * self.count
        positions = {}
        for index, finger in enumerate(fingers):
            column, flip = self.column[index], self.flip[index]
            positions.setdefault(finger.gate, []).append(2 * column + 1)
            if finger.left == finger.right:
                positions.setdefault(finger.left, []).extend([2 * column, 2 * column + 2])
                continue
            positions.setdefault(finger.left, []).append(2 * column + 2 * flip)
            positions.setdefault(finger.right, []).append(2 * column + 2 - 2 * flip)

        demand = cp.NewIntVar(0, len(positions), "demand")
        crossing = {place: [] for place in range(1, top)}
        for net, expressions in sorted(positions.items()):
            if net in RAILS or len(expressions) < 2:
                continue
            low, high = cp.NewIntVar(0, top, f"low_{net}"), cp.NewIntVar(0, top, f"high_{net}")
            cp.AddMinEquality(low, expressions)
            cp.AddMaxEquality(high, expressions)
            for place in range(1, top):
                left, right = cp.NewBoolVar(f"left_{net}_{place}"), cp.NewBoolVar(f"right_{net}_{place}")
                cp.Add(low < place).OnlyEnforceIf(left)
                cp.Add(low >= place).OnlyEnforceIf(left.Not())
                cp.Add(high > place).OnlyEnforceIf(right)
                cp.Add(high <= place).OnlyEnforceIf(right.Not())
                across = cp.NewBoolVar(f"across_{net}_{place}")
                cp.AddBoolAnd([left, right]).OnlyEnforceIf(across)
                cp.AddBoolOr([left.Not(), right.Not(), across])
                crossing[place].append(across)
        # the demand is the largest count exactly, so that ties held at it
        # have the drawn demand
        counts = []
        for place, literals in crossing.items():
            count = cp.NewIntVar(0, len(positions), f"crossing_{place}")
            cp.Add(count == sum(literals))
            counts.append(count)
        cp.AddMaxEquality(demand, counts or [0])
        return demand

    # ------------------------------------------------------------------------

    def assignment(self, placement):
        """Column and flip of every finger, class members taken left to right."""
        taken = {}
        values = {}
        for column, (entry, flip) in enumerate(zip(placement.columns, placement.flips)):
            for side, row in enumerate(ROWS):
                finger = entry.finger(row)
                if finger is None:
                    continue
                members = next(members for members in self.classes
                               if finger_key(self.fingers[members[0]]) == finger_key(finger))
                index = members[taken.get(members[0], 0)]
                taken[members[0]] = taken.get(members[0], 0) + 1
                values[index] = (column, finger.nets(flip[side]) != self.fingers[index].nets(False))
        return values

    def hint(self, placement):
        for index, (column, flipped) in self.assignment(placement).items():
            self.cp.AddHint(self.column[index], column)
            if len(flip_choices(self.fingers[index])) == 2:
                self.cp.AddHint(self.flip[index], flipped)

    def exclude(self, placement):
        differs = []
        for index, (column, flipped) in self.assignment(placement).items():
            same = self.cp.NewBoolVar(f"same_{index}")
            self.cp.Add(self.column[index] == column).OnlyEnforceIf(same)
            self.cp.Add(self.column[index] != column).OnlyEnforceIf(same.Not())
            differs.append(same.Not())
            if len(flip_choices(self.fingers[index])) == 2:
                differs.append(self.flip[index] if not flipped else self.flip[index].Not())
        self.cp.AddBoolOr(differs)

    def read(self, solver):
        found = {}
        for index, finger in enumerate(self.fingers):
            found.setdefault(solver.Value(self.column[index]), {})[finger.kind] = \
                (finger, bool(solver.Value(self.flip[index])))
        columns, flips = [], []
        for column in range(self.count):
            entry = found[column]
            n_side, p_side = entry.get("n", (None, False)), entry.get("p", (None, False))
            gate = (n_side[0] or p_side[0]).gate
            columns.append(model.Column(gate, n_side[0], p_side[0]))
            flips.append((n_side[1], p_side[1]))
        return make_placement(columns, flips)


# ----------------------------------------------------------------------------
# Solving
# ----------------------------------------------------------------------------

def solver_for(seed, work_limit, core=False):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = work_limit
    solver.parameters.optimize_with_core = core
    # the command takes SIGINT itself (interrupt.py)
    solver.parameters.catch_sigint_signal = False
    return solver


def place_all(fingers, seed=SEED, work_limit=WORK_LIMIT, tie_limit=TIE_LIMIT, tie_work=TIE_WORK):
    """The placements of least cost, up to tie_limit. The terms are
    minimised in turn, each held at its value for the next. The break count
    is searched from its lower bound up (core-based search), because the
    default search finds the least count early but takes long to prove it.
    Each further tie is found with the earlier ones and their mirror images
    excluded."""
    check_fingers(fingers)
    layout = Model(fingers)
    current = seed_placement(layout.fingers)
    current, statuses = _minimise(layout, layout.terms, NAMES, current, seed, work_limit, core_first=True)
    status = "OPTIMAL" if all(status == "OPTIMAL" for status in statuses) else "FEASIBLE"
    found = Placed([current], status, cost(current), complete=False, statuses=statuses)
    _ties(layout, found, layout.terms, found.cost, seed, tie_limit, tie_work, lambda tie: cost(tie) == found.cost)
    return found


def place_spread(fingers, least_breaks, seed=SEED, work_limit=SPREAD_WORK, tie_limit=SPREAD_TIES,
                 tie_work=TIE_WORK):
    """Placements that keep the track demand least, with at most
    SPREAD_BREAKS breaks over least_breaks, and then the usual cost. The
    demand is the largest number of nets whose terminals lie on both sides
    of one gate or column boundary."""
    check_fingers(fingers)
    layout = Model(fingers)
    layout.cp.Add(layout.breaks <= least_breaks + SPREAD_BREAKS)
    demand = layout.demand()
    current = seed_placement(layout.fingers)
    if current.breaks > least_breaks + SPREAD_BREAKS:
        current = None
    terms = (demand,) + layout.terms
    measure = lambda placement: (track_demand(placement),) + cost(placement)
    try:
        current, statuses = _minimise(layout, terms, SPREAD_NAMES, current, seed, work_limit, measure=measure)
    except PlaceError:
        if current is not None:
            raise
        # no placement within the break limit was found in the work limit
        return Placed([], "UNKNOWN", None, complete=False, statuses=["UNKNOWN"])
    status = "OPTIMAL" if all(status == "OPTIMAL" for status in statuses) else "FEASIBLE"
    found = Placed([current], status, cost(current), complete=False, statuses=statuses,
                   demand=track_demand(current))
    _ties(layout, found, terms, measure(current), seed, tie_limit, tie_work,
          lambda tie: measure(tie) == measure(current))
    return found


def _minimise(layout, terms, names, current, seed, work_limit, core_first=False, measure=None):
    """Each term minimised in turn and then held at its value. A search
    that ends without a placement keeps the one before it, and its term is
    held at that placement's value."""
    measure = measure or cost
    statuses = []
    for number, term in enumerate(terms):
        layout.cp.ClearHints()
        if current is not None:
            layout.hint(current)
        layout.cp.Minimize(term)
        solver = solver_for(seed, work_limit[number], core=core_first and number == 0)
        with solving(solver):
            status = solver.Solve(layout.cp)
        if status == cp_model.UNKNOWN and current is not None:
            statuses.append("UNKNOWN")
        elif status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            statuses.append(solver.StatusName(status))
            current = layout.read(solver)
            # the drawn count may lie under the term, whose literals are
            # not exact here, but never over it
            if measure(current)[number] > round(solver.ObjectiveValue()):
                raise PlaceError(f"the solver's {names[number]} {solver.ObjectiveValue()} differ from the "
                                 f"placement's {measure(current)}")
        else:
            raise PlaceError(f"CP-SAT ended with status {solver.StatusName(status)} on the {names[number]}")
        layout.cp.ClearObjective()
        layout.cp.Add(term <= measure(current)[number])
    return current, statuses


def _ties(layout, found, terms, values, seed, tie_limit, tie_work, same_cost):
    """Further placements of the found cost, each with the earlier ones
    and their mirror images excluded. With the exact clauses every term
    is the drawn count, so the terms are held at the found placement's."""
    layout.make_exact()
    for term, value in zip(terms, values):
        layout.cp.Add(term == value)
    layout.cp.ClearHints()
    while len(found.placements) < tie_limit:
        layout.exclude(found.placements[-1])
        layout.exclude(mirror(found.placements[-1]))
        solver = solver_for(seed, tie_work)
        with solving(solver):
            status = solver.Solve(layout.cp)
        if status == cp_model.INFEASIBLE:
            found.complete = True
            break
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            break
        tie = layout.read(solver)
        if not same_cost(tie):
            raise PlaceError(f"a tie of cost {cost(tie)} differs from the least cost {found.cost}")
        found.placements.append(tie)


def place(fingers, seed=SEED, work_limit=WORK_LIMIT):
    """The first placement of least cost."""
    return place_all(fingers, seed, work_limit, tie_limit=1).placements[0]
