# ----------------------------------------------------------------------------
# place.py  Pairing, order and flips of fingers in one CP-SAT model
# ----------------------------------------------------------------------------

import itertools
from collections import Counter
from dataclasses import dataclass

import networkx as nx
from ortools.sat.python import cp_model, cp_model_helper

from . import model
from .room import CHANNEL_NETS, MET1_TRACKS, check_placement, placement_room
from .interrupt import solving

ROWS           = ("n", "p")
SEED           = 1
WORK_LIMIT     = (30.0, 5.0, 5.0)        # CP-SAT deterministic time for each term
TIE_LIMIT      = 16                      # tied placements handed on to compaction
TIE_WORK       = 1.0                     # CP-SAT deterministic time for each further tie
NAMES          = ("diffusion breaks", "cut boundaries", "poly contact pads")

# the search for the least break count among placements that fit the room,
# where the least over all placements does not fit, and the search for the
# least excess where none is found
ROOM_WORK      = 30.0
EXCESS_WORK    = 10.0

# a cell that need not be core is placed with less work, and no proof
OTHER_WORK     = (5.0, 1.0, 1.0)
OTHER_ROOM_WORK = 20.0   # 5.0 left dff_tg UNKNOWN and fa_tg with no fitting placement; 20.0 proves dff_tg in about 13 CPU s
OTHER_EXCESS_WORK = 2.0   # 5.0 found sdfsbp a fitting placement in 29 CPU s, which then took 75 s not to route
OTHER_TIES     = 4
OTHER_TIE_WORK = 0.5

# spread placements, for cells whose placements of least cost do not route
SPREAD_BREAKS  = 2                       # breaks allowed over the least count
SPREAD_WORK    = (2.0, 1.0, 0.5, 0.5)    # for the demand and then each term
SPREAD_TIES    = 2
SPREAD_NAMES   = ("track demand",) + NAMES


class PlaceError(Exception):
    """Fingers that cannot be placed, or a solver run that found no
    placement. Where no placement fits the room, placement and worst are
    the placement of least excess and its worst place."""

    def __init__(self, message, placement=None, worst=None):
        super().__init__(message)
        self.placement = placement
        self.worst = worst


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
    least_any: int = None          # the least break count over all placements, fitting or not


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


def row_flips(fingers):
    """Flips of one row's fingers, in a fixed column order (None where a
    column has no finger of the row), with the fewest cuts as row_cuts()
    counts them: a dynamic program over each finger's two flips."""
    best = {None: (0, [])}               # right net of the last finger -> (cuts, flips)
    gap = False
    for finger in fingers:
        if finger is None:
            gap = True
            best = {net: (cuts, flips + [False]) for net, (cuts, flips) in best.items()}
            continue
        found = {}
        for flipped in flip_choices(finger):
            left, right = finger.nets(flipped)
            for net, (cuts, flips) in best.items():
                total = cuts + (net is not None and (gap or net != left))
                if right not in found or total < found[right][0]:
                    found[right] = (total, flips + [flipped])
        best, gap = found, False
    return min(best.values(), key=lambda entry: entry[0])[1]


def greedy_flip(previous, finger):
    if finger is None or previous is None:
        return False
    return finger.left != previous and finger.right == previous


def trail_order(columns, row, least=False):
    """Order from one row's trails, one-sided columns of the other row last,
    and the other row flipped greedily to abut where it can, or for the
    fewest cuts in that order (row_flips) when least is true."""
    trail = row_trail(columns, row)
    placed = {index for index, _ in trail}
    trail += [(index, False) for index in range(len(columns)) if index not in placed]

    other = "p" if row == "n" else "n"
    if least:
        other_flips = row_flips([columns[index].finger(other) for index, _ in trail])
    else:
        other_flips, previous = [], None
        for index, _ in trail:
            finger = columns[index].finger(other)
            other_flips.append(greedy_flip(previous, finger))
            if finger is not None:
                previous = finger.nets(other_flips[-1])[1]
    order, flips = [], []
    for (index, flipped), other_flip in zip(trail, other_flips):
        order.append(index)
        flips.append((flipped, other_flip) if row == "n" else (other_flip, flipped))
    return order, flips


def seed_placement(fingers, least=False):
    """The Euler trail seed. The first searches are hinted with the greedy
    flips (least false), as every layout of the library was made with
    that hint; least=True gives the seed with the other row's flips for
    the fewest cuts, which stands where a search finds nothing."""
    columns = first_pairing(fingers)
    candidates = []
    for row in ROWS:
        order, flips = trail_order(columns, row, least)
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
# 0/1 expressions
# ----------------------------------------------------------------------------
# Parts are Python integers or 0/1 linear expressions of the model. A part
# that is a constant needs no variable.

def _constant(part):
    return isinstance(part, int)


def _literal(cp, part, name):
    """part as a literal: itself, its negation, or a new literal equal to
    a sum of exclusive literals."""
    if isinstance(part, (cp_model.IntVar, cp_model_helper.Literal)) or _constant(part):
        return part
    literal = cp.NewBoolVar(name)
    cp.Add(literal == part)
    return literal


def _negated(cp, part, name):
    if _constant(part):
        return 1 - part
    return _literal(cp, part, name).Not()


def _any(cp, parts, name):
    """A literal equal to the OR of parts."""
    return _joined(cp, parts, name, conjunction=False)


def _all(cp, parts, name):
    """A literal equal to the AND of parts."""
    return _joined(cp, parts, name, conjunction=True)


def _joined(cp, parts, name, conjunction):
    """The AND or the OR of parts. A constant part that cannot change the
    result is dropped, and one that decides it is the result."""
    neutral = 1 if conjunction else 0
    parts = [part for part in parts if not (_constant(part) and part == neutral)]
    if any(_constant(part) for part in parts):
        return 1 - neutral
    if not parts:
        return neutral
    parts = [_literal(cp, part, f"{name}_{number}") for number, part in enumerate(parts)]
    if len(parts) == 1:
        return parts[0]
    literal = cp.NewBoolVar(name)
    for part in parts:
        if conjunction:
            cp.AddImplication(literal, part)
        else:
            cp.AddImplication(part, literal)
    if conjunction:
        cp.AddBoolOr([part.Not() for part in parts] + [literal])
    else:
        cp.AddBoolOr(parts + [literal.Not()])
    return literal


def _opened(cp, name, *bounds):
    """A literal that may be true only where every bound is at least 1."""
    if any(_constant(bound) and bound <= 0 for bound in bounds):
        return 0
    bounds = [bound for bound in bounds if not _constant(bound)]
    literal = cp.NewBoolVar(name)
    for bound in bounds:
        cp.Add(literal <= bound)
    return literal


def net_uses(fingers, ports):
    """The terminal count of compact.net_use, which does not depend on the
    placement: both sides of every finger, a gate for each column of its
    net, and the ports."""
    use = Counter()
    for finger in fingers:
        use.update((finger.left, finger.right))
    for gate, columns in gate_columns(fingers).items():
        use[gate] += columns
    use.update(ports)
    return use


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
        self.x = None
        self.excess = None
        self.cuts = []
        self.ports = []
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
    # Room
    # ------------------------------------------------------------------------

    def _at_columns(self):
        """x[finger][column], true exactly when the finger takes the column,
        and the same for the finger unflipped and flipped there."""
        if self.x is not None:
            return
        cp, count = self.cp, self.count
        self.x = []
        for index in range(len(self.fingers)):
            literals = [cp.NewBoolVar(f"x_{index}_{column}") for column in range(count)]
            cp.AddExactlyOne(literals)
            cp.Add(self.column[index] == sum(column * literal for column, literal in enumerate(literals)))
            self.x.append(literals)
        for members in self.rows.values():
            for column in range(count):
                cp.AddAtMostOne([self.x[index][column] for index in members])
        self.straight, self.turned = [], []
        for index, finger in enumerate(self.fingers):
            if len(flip_choices(finger)) == 1:
                self.straight.append(self.x[index])
                self.turned.append([0] * count)
                continue
            self.straight.append([_all(cp, [self.x[index][column], self.flip[index].Not()], f"u_{index}_{column}")
                                  for column in range(count)])
            self.turned.append([_all(cp, [self.x[index][column], self.flip[index]], f"v_{index}_{column}")
                                for column in range(count)])

    def _side(self, row, net, column, side):
        """0/1: the finger of row in column has net at its left junction
        (side 0, position 2 column) or its right one (side 1)."""
        parts = []
        for index in self.rows[row]:
            finger = self.fingers[index]
            if (finger.left, finger.right)[side] == net:
                parts.append(self.straight[index][column])
            if (finger.right, finger.left)[side] == net:
                parts.append(self.turned[index][column])
        return sum(part for part in parts if not isinstance(part, int)) if parts else 0

    def hold_room(self, ports):
        """Holds the nets that must cross every place of room.placement_room
        (each boundary, and each side of every gate, on its quarter-column
        positions) to the matching that it counts there: the crossing nets
        that own a node at the place, plus the open nodes, the channel rows
        counting for two. Every crossing, closing and owning literal is
        exact, so a placement satisfies the model exactly when
        room.check_placement() finds no short place. The excess at each
        place, crossing nets less room, is kept for least_excess(), which
        leaves the room out."""
        if self.excess is not None:
            return
        self.ports = list(ports)
        self._at_columns()
        cp, count, fingers = self.cp, self.count, self.fingers
        top = 4 * count
        uses = net_uses(fingers, ports)
        # a net between two fingers and nothing else has no contact where
        # they abut (compact.junctions)
        free = {net for net, use in uses.items() if use <= 2 and net not in RAILS and net not in ports}
        nets = sorted(uses)
        signal = [net for net in nets if net not in RAILS]

        gate_at = {}
        for gate in self.columns:
            sides = [[index for index in self.rows[row] if fingers[index].gate == gate] for row in ROWS]
            anchors = max(sides, key=len)
            gate_at[gate] = [sum(self.x[index][column] for index in anchors) for column in range(count)]
        gate_is = lambda net, column: gate_at[net][column] if net in gate_at and 0 <= column < count else 0
        left = {(row, net, column): self._side(row, net, column, 0)
                for row in ROWS for net in nets for column in range(count)}
        right = {(row, net, column): self._side(row, net, column, 1)
                 for row in ROWS for net in nets for column in range(count)}

        terminal = {}
        for net in nets:
            for position in range(0, top + 1, 2):
                column, gate = divmod(position, 4)
                if gate:
                    parts = [gate_at[net][column]] if net in gate_at else []
                else:
                    parts = [left[row, net, column] for row in ROWS if column < count] + \
                            [right[row, net, column - 1] for row in ROWS if column > 0]
                terminal[net, position] = _any(cp, parts, f"t_{net}_{position}")

        # a pad group joins its gate net over the boundary inside it
        group = {(gate, boundary): _all(cp, [gate_at[gate][boundary], gate_at[gate][boundary + 1]],
                                        f"g_{gate}_{boundary}")
                 for gate in gate_at for boundary in range(count - 1)}
        same = {boundary: _any(cp, [group[gate, boundary] for gate in gate_at], f"same_{boundary}")
                for boundary in range(count - 1)}
        first = [_negated(cp, same[column - 1], f"first_{column}") if column > 0 else 1
                 for column in range(count)]

        places = [position for column in range(count) for position in (4 * column + 1, 4 * column + 3)]
        places += [4 * boundary + 4 for boundary in range(count - 1)]
        self.crossing = {}
        for net in signal:
            before, after = {0: 0}, {top: 0}
            for place in range(1, top):
                before[place] = _any(cp, [before[place - 1], terminal.get((net, place - 1), 0)],
                                     f"l_{net}_{place}")
            for place in range(top - 1, 0, -1):
                after[place] = _any(cp, [after[place + 1], terminal.get((net, place + 1), 0)],
                                    f"r_{net}_{place}")
            for place in places:
                column, offset = divmod(place, 4)
                # inside a pad group's span the net is at the place
                if offset == 0:
                    at = [terminal[net, place], group.get((net, column - 1), 0)]
                elif offset == 1:
                    at = [group.get((net, column - 1), 0)]
                else:
                    at = [group.get((net, column), 0)]
                across = _all(cp, [before[place], after[place], _negated(cp, _any(cp, at, f"at_{net}_{place}"),
                                                                         f"na_{net}_{place}")],
                              f"c_{net}_{place}")
                if not _constant(across) or across:
                    self.crossing[net, place] = across

        # diffusion goes on over a boundary where the nets on either side are equal
        pair, joined = {}, {}
        for row in ROWS:
            for boundary in range(count - 1):
                for net in nets:
                    pair[row, net, boundary] = _all(cp, [right[row, net, boundary], left[row, net, boundary + 1]],
                                                    f"j_{row}_{net}_{boundary}")
                joined[row, boundary] = _any(cp, [pair[row, net, boundary] for net in nets],
                                             f"joined_{row}_{boundary}")
        # contacts: a column's right junction (a run's end, or a shared
        # junction that is not a free net's), and a run's first junction
        right_contact, start_contact = {}, {}
        for row in ROWS:
            for net in nets:
                for column in range(count):
                    shared = pair.get((row, net, column), 0)
                    if net in free and not _constant(shared):
                        right_contact[row, net, column] = _all(cp, [right[row, net, column],
                                                                    shared.Not()], f"rc_{row}_{net}_{column}")
                    else:
                        right_contact[row, net, column] = right[row, net, column]
                    start = joined.get((row, column - 1), 0)
                    start_contact[row, net, column] = _all(cp, [left[row, net, column],
                                                                _negated(cp, start, f"nst_{row}_{column}")],
                                                           f"sc_{row}_{net}_{column}")

        def node(closing, name):
            """open, and the net that owns the node alone, from one literal
            or constant per net that closes it."""
            parts = {net: part for net, part in closing.items() if not (_constant(part) and not part)}
            total = sum(parts.values())
            opened = _literal(cp, 0, name) if any(_constant(part) for part in parts.values()) else None
            if opened is None:
                opened = cp.NewBoolVar(f"open_{name}") if parts else 1
                if parts:
                    cp.Add(total == 0).OnlyEnforceIf(opened)
                    cp.Add(total >= 1).OnlyEnforceIf(opened.Not())
            owns = {}
            for net, part in parts.items():
                others = total - part
                if _constant(others):
                    owns[net] = part if others == 0 else 0
                    continue
                alone = cp.NewBoolVar(f"alone_{name}_{net}")
                cp.Add(others == 0).OnlyEnforceIf(alone)
                cp.Add(others >= 1).OnlyEnforceIf(alone.Not())
                owns[net] = _all(cp, [part, alone], f"own_{name}_{net}")
            return opened, owns

        self.excess = {}
        for place in places:
            column, offset = divmod(place, 4)
            rows, channel = {}, {}
            for row in ROWS:
                if offset == 0:
                    boundary = column - 1
                    closing = {net: _any(cp, [right_contact[row, net, boundary], start_contact[row, net, boundary + 1]],
                                         f"cl_{row}_{net}_{place}") for net in nets}
                else:
                    closing = {net: _any(cp, [right_contact[row, net, column], start_contact[row, net, column]],
                                         f"cl_{row}_{net}_{place}") for net in nets}
                rows[row] = closing
            # the channel rows: a pad by its own gate, a group's by its first
            if offset == 0:
                boundary = column - 1
                inner = _all(cp, [same[boundary], first[boundary]], f"inner_{place}")
                for net in signal:
                    channel[net] = _all(cp, [inner, gate_is(net, boundary)], f"ch_{net}_{place}")
            else:
                for net in signal:
                    channel[net] = _all(cp, [first[column], gate_is(net, column)], f"ch_{net}_{place}")
            open_n, own_n = node(rows["n"], f"n_{place}")
            open_p, own_p = node(rows["p"], f"p_{place}")
            open_p2 = _negated(cp, rows["p"].get("VPWR", 0), f"p2_{place}")
            open_channel, own_channel = node(channel, f"ch_{place}")
            served = []
            for net in signal:
                across = self.crossing.get((net, place), 0)
                if _constant(across) and not across:
                    continue
                owned = _any(cp, [own_n.get(net, 0), own_p.get(net, 0), own_channel.get(net, 0)],
                             f"ow_{net}_{place}")
                served.append(_all(cp, [across, owned], f"sv_{net}_{place}"))
            crossing = [literal for (net, at), literal in self.crossing.items() if at == place]
            room = len(MET1_TRACKS) + sum(served) + open_n + open_p + open_p2 + CHANNEL_NETS * open_channel
            self.excess[place] = sum(crossing) - room

    def forbid(self, ports, cut):
        """Forbids, at every position, the arrangement that a cut names:
        its columns side by side, each with its gate and the nets of its
        two diffusions in that order (None for an empty row), and every
        one of its nets crossing at its place."""
        self.hold_room(ports)
        self.cuts.append(cut)
        cp, width = self.cp, len(cut["columns"])
        for start in range(self.count - width + 1):
            place = 4 * start + cut["offset"]
            parts = [self._column_is(start + number, column) for number, column in enumerate(cut["columns"])]
            parts += [self.crossing.get((net, place), 0) for net in cut["nets"]]
            if any(_constant(part) and not part for part in parts):
                continue
            cp.AddBoolOr([_negated(cp, part, f"cut_{len(self.cuts)}_{start}_{number}")
                          for number, part in enumerate(parts) if not _constant(part)])

    def _column_is(self, column, described):
        """A literal true exactly when the column holds the described
        fingers."""
        gate, *rows = described
        parts = []
        for row, nets in zip(ROWS, rows):
            if nets is None:
                parts.append(_negated(cp=self.cp, part=sum(self.x[index][column] for index in self.rows[row]),
                                      name=f"empty_{row}_{column}"))
                continue
            matching = []
            for index in self.rows[row]:
                finger = self.fingers[index]
                if finger.gate != gate:
                    continue
                if (finger.left, finger.right) == tuple(nets):
                    matching.append(self.straight[index][column])
                elif (finger.right, finger.left) == tuple(nets):
                    matching.append(self.turned[index][column])
            parts.append(_any(self.cp, matching, f"holds_{row}_{column}"))
        return _all(self.cp, parts, f"column_is_{column}")

    def is_cut(self, placement):
        """Whether one of the cuts forbids the placement."""
        return any(cut_forbids(cut, placement, self.ports) for cut in self.cuts)

    def fit_room(self, ports):
        """Every place within its room."""
        self.hold_room(ports)
        for place, excess in self.excess.items():
            self.cp.Add(excess <= 0)

    def fix(self, placement):
        """Only this placement (for tests of the model's verdict)."""
        for index, (column, flipped) in self.assignment(placement).items():
            self.cp.Add(self.column[index] == column)
            if len(flip_choices(self.fingers[index])) == 2:
                self.cp.Add(self.flip[index] == int(flipped))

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


def cut_forbids(cut, placement, ports):
    """Whether the placement holds the cut's columns side by side with all
    its nets crossing at its place, at some position."""
    width = len(cut["columns"])
    crossing = {place.x: set(place.nets) for place in placement_room(placement, ports)}
    for start in range(len(placement.columns) - width + 1):
        held = all((placement.columns[start + number].gate, placement.row_nets(start + number, "n"),
                    placement.row_nets(start + number, "p")) == tuple(column)
                   for number, column in enumerate(cut["columns"]))
        if held and set(cut["nets"]) <= crossing.get(4 * start + cut["offset"], set()):
            return True
    return False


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


def place_all(fingers, seed=SEED, work_limit=WORK_LIMIT, tie_limit=TIE_LIMIT, tie_work=TIE_WORK, ports=None,
              room_work=ROOM_WORK, excess_work=EXCESS_WORK, cuts=(), breaks=None):
    """The placements of least cost, up to tie_limit. The terms are
    minimised in turn, each held at its value for the next. The break count
    is searched from its lower bound up (core-based search), because the
    default search finds the least count early but takes long to prove it.
    With ports given, only placements that fit the template's room
    (hold_room) are taken: the least break count over all placements is
    found first, and where its placement does not fit, the fitting ones
    are searched from that count up within room_work. When none is found,
    PlaceError names the worst place of the placement of least excess.
    Each further tie is found with the earlier ones and their mirror images
    excluded. cuts are placements' arrangements that the build found short
    of room or unroutable (Model.forbid), and breaks an upper limit on the
    break count."""
    check_fingers(fingers)
    layout = Model(fingers)
    for cut in cuts:
        layout.forbid(ports or [], cut)
    if breaks is not None:
        layout.cp.Add(layout.breaks <= breaks)
    current = seed_placement(layout.fingers)
    if cuts and (layout.is_cut(current) or current.breaks > (breaks if breaks is not None else current.breaks)):
        current = None
    current, first = _minimise(layout, layout.terms[:1], NAMES, current, seed, work_limit, core_first=True,
                               hold=ports is None)
    if first[0] == "UNKNOWN":
        # the search found nothing: the better of the two seeds stands
        other = seed_placement(layout.fingers, least=True)
        if not cuts or not (layout.is_cut(other) or (breaks is not None and other.breaks > breaks)):
            current = min(current, other, key=cost)
        if ports is None:
            layout.cp.Add(layout.breaks <= current.breaks)
    least_any = current.breaks
    held = False
    if ports is not None:
        if check_placement(current, ports) is not None:
            layout.fit_room(ports)
            held = True
            if first[0] == "OPTIMAL":
                layout.cp.Add(layout.breaks >= least_any)
            current, first = _least_fitting(layout, current, ports, seed, room_work, first[0], excess_work)
        layout.cp.Add(layout.breaks <= current.breaks)

    # The room is added to the model once a term's least placement does
    # not fit; until then the least over all placements fits and is the
    # least among those that fit, and the searches are about twice as fast.
    rest = []
    for number in (1, 2):
        term, measure = layout.terms[number], (lambda placement, number=number: cost(placement)[number:])
        found, status = _minimise(layout, [term], NAMES[number:], current, seed, work_limit[number:],
                                  measure=measure, hold=False)
        if ports is not None and not held and check_placement(found, ports) is not None:
            layout.fit_room(ports)
            held = True
            found, status = _minimise(layout, [term], NAMES[number:], current, seed, work_limit[number:],
                                      measure=measure, hold=False)
        layout.cp.Add(term <= cost(found)[number])
        current = found
        rest += status
    statuses = first + rest
    status = "OPTIMAL" if all(status == "OPTIMAL" for status in statuses) else "FEASIBLE"
    found = Placed([current], status, cost(current), complete=False, statuses=statuses, least_any=least_any)
    fits = (lambda tie: True) if ports is None or held else (lambda tie: check_placement(tie, ports) is None)
    _ties(layout, found, layout.terms, found.cost, seed, tie_limit, tie_work,
          lambda tie: cost(tie) == found.cost, fits)
    if ports is not None:
        for placement in found.placements:
            crowded = check_placement(placement, ports)
            if crowded is not None:
                raise PlaceError(f"a placement of the room model is short: {crowded.describe()}")
    return found


def _least_fitting(layout, current, ports, seed, work, bound_status, excess_work=EXCESS_WORK):
    """The least break count among placements that fit, searched with the
    room held. The status is OPTIMAL only when the bound below was proved
    too. Where that search finds nothing, the placement of least excess
    is taken if it fits (status FEASIBLE); otherwise PlaceError names its
    worst place and says whether none fits was proved."""
    layout.cp.ClearHints()
    layout.hint(current)
    layout.cp.Minimize(layout.breaks)
    solver = solver_for(seed, work, core=True)
    with solving(solver):
        status = solver.Solve(layout.cp)
    layout.cp.ClearObjective()
    if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        found = layout.read(solver)
        proved = status == cp_model.OPTIMAL and bound_status == "OPTIMAL"
        return found, ["OPTIMAL" if proved else "FEASIBLE"]
    if status == cp_model.INFEASIBLE and bound_status == "OPTIMAL":
        verdict = "none fits, which the search proved"
    elif status == cp_model.INFEASIBLE:
        verdict = "none fits at or over the break count that the search found, which is not proved least"
    else:
        verdict = f"the search ran out of work ({work} deterministic seconds) before finding one, so none fits " \
                  f"is not proved"
    placement, worst = least_excess(layout.fingers, ports, seed, min(excess_work, work))
    if not worst.short and status != cp_model.INFEASIBLE:
        # the search of least excess found a placement that fits, which
        # the search of least breaks had not reached: it stands, unproved
        return placement, ["FEASIBLE"]
    raise PlaceError(f"no placement fits the template's room: {verdict}; in the placement of least excess "
                     f"{worst.describe()}", placement=placement, worst=worst)


def least_excess(fingers, ports, seed=SEED, work=EXCESS_WORK):
    """The placement whose largest excess of crossing nets over room is
    least, without the room held, and its worst place (worst_place). Where
    the search finds nothing within its work, the Euler trail seed stands
    in."""
    layout = Model(fingers)
    layout.hold_room(ports)
    lowest = -len(layout.fingers) - len(MET1_TRACKS) - 2 * len(layout.fingers) - 8
    worst = layout.cp.NewIntVar(lowest, 4 * len(layout.fingers) + 8, "worst")
    layout.cp.AddMaxEquality(worst, list(layout.excess.values()))
    seed_found = seed_placement(layout.fingers)
    layout.hint(seed_found)
    layout.cp.Minimize(worst)
    solver = solver_for(seed, work)
    with solving(solver):
        status = solver.Solve(layout.cp)
    placement = layout.read(solver) if status in (cp_model.OPTIMAL, cp_model.FEASIBLE) else seed_found
    return placement, worst_place(placement, ports)


def worst_place(placement, ports):
    """The place of room.placement_room with the largest excess of crossing
    nets over room, the first in its order on equal excess: the
    boundaries from the left, then the sides of the gates."""
    places = placement_room(placement, ports)
    largest = max(len(place.nets) - place.room for place in places)
    return next(place for place in places if len(place.nets) - place.room == largest)


def place_spread(fingers, least_breaks, seed=SEED, work_limit=SPREAD_WORK, tie_limit=SPREAD_TIES,
                 tie_work=TIE_WORK):
    """Placements that keep the track demand least, with at most
    SPREAD_BREAKS breaks over least_breaks, and then the usual cost. The
    demand is the largest number of nets whose terminals lie on both sides
    of one gate or column boundary. The room is not held here: with it,
    the search took about twice the CPU on the regression set, and a
    spread placement that does not fit is passed over before routing."""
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


def _minimise(layout, terms, names, current, seed, work_limit, core_first=False, measure=None, hold=True):
    """Each term minimised in turn and then held at its value, unless hold
    is false. A search that ends without a placement keeps the one before
    it, and its term is held at that placement's value."""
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
        if hold:
            layout.cp.Add(term <= measure(current)[number])
    return current, statuses


def _ties(layout, found, terms, values, seed, tie_limit, tie_work, same_cost, fits=None):
    """Further placements of the found cost, each with the earlier ones
    and their mirror images excluded. With the exact clauses every term
    is the drawn count, so the terms are held at the found placement's.
    A tie that fits() refuses is excluded and not kept; the searches stop
    after twice tie_limit."""
    layout.make_exact()
    for term, value in zip(terms, values):
        layout.cp.Add(term == value)
    layout.cp.ClearHints()
    last = found.placements[-1]
    for _ in range(2 * tie_limit):
        if len(found.placements) >= tie_limit:
            break
        layout.exclude(last)
        layout.exclude(mirror(last))
        solver = solver_for(seed, tie_work)
        with solving(solver):
            status = solver.Solve(layout.cp)
        if status == cp_model.INFEASIBLE:
            found.complete = True
            break
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            break
        last = layout.read(solver)
        if not same_cost(last):
            raise PlaceError(f"a tie of cost {cost(last)} differs from the least cost {found.cost}")
        if fits is None or fits(last):
            found.placements.append(last)


def place(fingers, seed=SEED, work_limit=WORK_LIMIT):
    """The first placement of least cost."""
    return place_all(fingers, seed, work_limit, tie_limit=1).placements[0]
