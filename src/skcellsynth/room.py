# ----------------------------------------------------------------------------
# room.py  Room for crossing nets, on the router's grid and in placement
# ----------------------------------------------------------------------------
"""Every path of a net from the left of a grid x to its right meets a node
at that x, and a node holds one net. At each x the nets that must cross
are matched to the nodes each may use:

- a node open to every net serves any one of them;
- nodes closed by one net's own contact, pad or licon serve that net
  once, however many there are;
- R1, PAD and R2 together serve at most two nets, because the li1 of PAD
  comes within spacing of both channel rows at its x;
- a node within spacing of the fixed shapes of two nets serves none.

The room of a place is the size of that matching, and a place is short
where the matching leaves a crossing net out. The count needs no search
and is a necessary condition only: it knows nothing of the paths between
the xs, of the pins, or of the met1 that a pad's via takes.

frame_room() counts on a compacted frame, with pads and contacts where
the compaction drew them. placement_room() counts the same way on a
placement, at every column boundary and on both sides of every gate, with
only the contacts and pads that no widening moves off the place, and the
placer's model (place.Model.hold_room) holds the crossing nets to that
count.
"""

from dataclasses import dataclass, field

import numpy

from . import template as tp
from .compact import RAIL_NETS, junctions, pad_groups

MET1_TRACKS = ("T1", "T2", "T3", "T4", "T5")
LI_CROSSING = ("N", "R1", "PAD", "R2", "P", "P2")
CHANNEL = ("R1", "PAD", "R2")
CHANNEL_NETS = 2            # R1, PAD and R2 together serve at most two nets
CLOSED = "*"                # owner of a node within spacing of two nets' shapes
EXIT_CLEAR = 340            # a VPWR climb keeps li1 spacing plus width from the place


@dataclass
class Place:
    """One x of a frame, or one boundary or gate side of a placement.
    owners maps every node that a crossing net could use to None (open), a
    net, or CLOSED. nets are the nets that must cross, room the matching's
    count (match) and plain the nodes that a count of open nodes and of the
    crossing nets' own nodes gives."""
    kind: str
    index: int
    x: int
    nets: list
    owners: dict = field(default_factory=dict)
    room: int = 0
    plain: int = 0

    @property
    def short(self):
        """Crossing nets that the matching leaves out."""
        return max(0, len(self.nets) - self.room)

    def name(self):
        if self.kind == "boundary":
            return f"the boundary between columns {self.index} and {self.index + 1}"
        if self.kind in ("left", "right"):
            return f"the {self.kind} side of the gate of column {self.index}"
        return f"x = {tp.um(self.x)} um"

    def describe(self):
        """Its crossing nets against its room, in one phrase."""
        return (f"{len(self.nets)} nets ({', '.join(self.nets)}) must cross {self.name()}, where the nodes "
                f"serve {self.room}")


def match(nets, owners):
    """The room, as the number of crossing nets that a largest matching
    can serve when there are enough of them, and the plain count. A net
    with a node of its own takes one of them; every other net takes an
    open node, the channel rows counting for at most CHANNEL_NETS of
    them. Own nodes serve no other net, so this count is a largest
    matching's size wherever it does not exceed the crossing nets."""
    crossing = set(nets)
    own = {owner for owner in owners.values() if owner in crossing}
    open_plain = [node for node, owner in owners.items() if owner is None and node not in CHANNEL]
    open_channel = [node for node in CHANNEL if node in owners and owners[node] is None]
    room = len(own) + len(open_plain) + _channel_capacity(open_channel)
    plain = len(open_plain) + len(open_channel) + sum(1 for owner in owners.values() if owner in crossing)
    return room, plain


def _channel_capacity(open_nodes):
    """R1 and R2 clear each other, PAD clears neither."""
    nodes = set(open_nodes)
    if {"R1", "R2"} <= nodes:
        return CHANNEL_NETS
    return 1 if nodes else 0


# ----------------------------------------------------------------------------
# On a compacted frame
# ----------------------------------------------------------------------------

def terminal_xs(frame):
    """x of every terminal of each net other than the rails: its diffusion
    contacts and its poly contact pads."""
    xs = {}
    for contact in frame.contacts:
        xs.setdefault(contact.net, []).append(contact.x)
    for pad in frame.pads:
        xs.setdefault(pad.net, []).append(pad.x)
    return {net: sorted(found) for net, found in xs.items() if net not in RAIL_NETS}


def crossing_at_x(terminals, x):
    """Nets with terminals left and right of x and none at it."""
    return sorted(net for net, xs in terminals.items()
                  if xs[0] < x < xs[-1] and x not in xs)


def frame_room(frame):
    """A Place for every x of the router's grid, left to right. A node is
    closed to every net but those whose fixed shapes (contacts, pads,
    rails) lie within the layer's spacing of it, as the router closes it
    (route.owners_of). A VPWR p contact with one licon is charged the P2
    node wherever its row P leaves it no exit to the rail at least
    EXIT_CLEAR from the x (vpwr_exits)."""
    from .route import SPACE, Columns, fixed_shapes, too_close
    columns = Columns(frame)
    fixed = [shape for shape in fixed_shapes(columns) if shape[1] != "mcon"]
    keys = [(layer, x, row) for x in columns.xs for layer, rows in (("li1", LI_CROSSING), ("met1", MET1_TRACKS))
            for row in rows]
    boxes = numpy.array([columns.li_rect(x, row) if layer == "li1" else columns.m1_rect(x, row)
                         for layer, x, row in keys], dtype=numpy.int64)
    layers = numpy.array([layer == "li1" for layer, _, _ in keys])
    holders = [set() for _ in keys]
    for net, layer, rect in fixed:
        members = numpy.nonzero(layers == (layer == "li1"))[0]
        for number in members[too_close(boxes[members], rect, SPACE[layer])]:
            holders[number].add(net)
    owner = {key: _owner(found) for key, found in zip(keys, holders)}

    terminals = terminal_xs(frame)
    exits = vpwr_exits(frame, columns)
    places = []
    for x in columns.xs:
        crossing = crossing_at_x(terminals, x)
        found = {row: owner[layer, x, row] for layer, rows in (("li1", LI_CROSSING), ("met1", MET1_TRACKS))
                 for row in rows}
        for low, high in exits:
            if found["P2"] is None and not (low <= high and (x - low >= EXIT_CLEAR or high - x >= EXIT_CLEAR)):
                found["P2"] = "VPWR"
        room, plain = match(crossing, found)
        places.append(Place("x", len(places), x, crossing, found, room, plain))
    return places


def vpwr_exits(frame, grid):
    """For each VPWR p contact with one licon, the stretch of row P where
    its li1 may run and climb to the rail, as (low, high): out from the
    contact to the first p contact of another net on each side, kept
    EXIT_CLEAR from it (li1 spacing and two half widths), or to the
    grid's end. A place x is left an exit when the stretch reaches
    EXIT_CLEAR from it; otherwise the climb takes P2 there."""
    found = []
    others = sorted(c.x for c in frame.contacts if c.row == "p" and c.net != "VPWR")
    for contact in frame.contacts:
        if contact.row != "p" or contact.net != "VPWR" or grid.second_licon(contact.x):
            continue
        left = max((x for x in others if x < contact.x), default=None)
        right = min((x for x in others if x > contact.x), default=None)
        low = grid.xs[0] if left is None else left + EXIT_CLEAR
        high = grid.xs[-1] if right is None else right - EXIT_CLEAR
        found.append((low, high))
    return found


def short_places(places):
    """The places where a crossing net is left out, worst first, then from
    the left."""
    return sorted((place for place in places if place.short > 0), key=lambda place: (-place.short, place.x))


# ----------------------------------------------------------------------------
# On a placement
# ----------------------------------------------------------------------------

def _owner(nets):
    nets = set(nets)
    if not nets:
        return None
    return next(iter(nets)) if len(nets) == 1 else CLOSED


def _quarter_spans(placement):
    """Positions of each net's terminals on a quarter-column scale: the
    junction left of column c at 4c, its gate (and pad) at 4c + 2. A pad
    group is one interval, since its poly joins its columns."""
    spans = {}
    for index in range(len(placement.columns)):
        for row in ("n", "p"):
            nets = placement.row_nets(index, row)
            if nets:
                spans.setdefault(nets[0], []).append((4 * index, 4 * index))
                spans.setdefault(nets[1], []).append((4 * index + 4, 4 * index + 4))
    for group in pad_groups(placement):
        gate = placement.columns[group[0]].gate
        spans.setdefault(gate, []).append((4 * group[0] + 2, 4 * group[-1] + 2))
    return spans


def placement_room(placement, ports):
    """A Place for every column boundary, and on each side of every gate,
    counted with the shapes that no widening of the frame moves off the
    place: a junction's contact sits 0.215 um right of the gate on its
    left, a run's first contact 0.215 um left of its own gate, and a
    column's pad within 0.195 um of its gate (a group's pad by its first
    gate), whatever space is added between columns. Places are on a
    quarter-column scale: the boundary right of column c at 4c + 4, the left
    and right side of its gate at 4c + 1 and 4c + 3 (kinds "left" and
    "right").

    Beside a gate, the column's own contacts and the contact of the
    junction on its right close their rows, each for its net, or for none
    where two nets' contacts meet, and the gate's pad holds the channel
    rows for the gate net. At a boundary, its contacts close their rows
    the same way, two at a diffusion break, and the channel rows are open,
    since widening moves the pads on either side apart, except right of a
    pad group's first gate, where its pad lies. A VPWR p contact closes P2
    for VPWR, by its second licon or by its climb to the rail. The
    crossing nets have terminals on both sides of the place and none at
    it.

    The unwidened frame closes more (the next column's pad, a contact
    0.215 um from the gate before), which frame_room counts and widening
    can free, so this count is meant as the most room that any width
    gives. It is not in two cases: the compaction may push a strap's
    contact right of a pad, away from the gate, and a VPWR contact with
    one licon may leave P2 free where its row gives it a way to the
    rail."""
    spans = _quarter_spans(placement)
    count = len(placement.columns)
    groups = pad_groups(placement)
    group_of = {index: group for group in groups for index in group}
    at_boundary, beside_gate = {}, {}
    for row, left, right, net, contacted in junctions(placement, ports):
        if not contacted:
            continue
        at_boundary.setdefault(right - 1 if left is None else left, []).append((row, net))
        if left is not None:
            beside_gate.setdefault(left, []).append((row, net))
        if left is None:
            beside_gate.setdefault(right, []).append((row, net))

    def crossing(position):
        nets = set()
        for net, intervals in spans.items():
            if net in RAIL_NETS:
                continue
            if any(high < position for _, high in intervals) and any(low > position for low, _ in intervals) \
                    and not any(low <= position <= high for low, high in intervals):
                nets.add(net)
        return sorted(nets)

    def owners_from(contacts, channel):
        found = {}
        for row, node in (("n", "N"), ("p", "P")):
            found[node] = _owner(net for contact_row, net in contacts if contact_row == row)
        found["P2"] = "VPWR" if any(row == "p" and net == "VPWR" for row, net in contacts) else None
        for node in CHANNEL:
            found[node] = channel
        for track in MET1_TRACKS:
            found[track] = None
        return found

    places = []

    def add(kind, index, position, contacts, channel):
        nets = crossing(position)
        owners = owners_from(contacts, channel)
        room, plain = match(nets, owners)
        places.append(Place(kind, index, position, nets, owners, room, plain))

    for boundary in range(count - 1):
        channel = None
        if group_of[boundary] is group_of[boundary + 1] and group_of[boundary][0] == boundary:
            channel = placement.columns[boundary].gate
        add("boundary", boundary, 4 * boundary + 4, at_boundary.get(boundary, []), channel)
    for index, column in enumerate(placement.columns):
        contacts = beside_gate.get(index, [])
        own = column.gate if group_of[index][0] == index else None
        add("left", index, 4 * index + 1, contacts, own)
        add("right", index, 4 * index + 3, contacts, own)
    return places


def check_placement(placement, ports):
    """The first place of placement_room that is short, or None."""
    return next((place for place in placement_room(placement, ports) if place.short), None)


def model_place(frame, x):
    """The place of placement_room that holds x of the frame: a side of
    the gate within 0.215 um of it, or else the boundary it lies in."""
    gates = frame.gates
    for index, gate in enumerate(gates):
        if abs(x - gate) < tp.PITCH_CONTACTED // 2:
            return ("left" if x < gate else "right", index)
    boundary = max((index for index, gate in enumerate(gates[:-1]) if gate < x), default=0)
    return ("boundary", boundary)


def single_licons(frame, short):
    """Keys of the VPWR p contacts with a second licon within twice
    EXIT_CLEAR of a short place (its P2, or the climb that one licon would
    need), where one licon leaves row P an exit to the rail at least
    EXIT_CLEAR from every such place, so that dropping it frees P2 there."""
    from .route import Columns
    columns = Columns(frame)
    others = sorted(c.x for c in frame.contacts if c.row == "p" and c.net != "VPWR")
    found = set()
    for contact in frame.contacts:
        if contact.row != "p" or contact.net != "VPWR" or not columns.second_licon(contact.x):
            continue
        near = [place.x for place in short if abs(place.x - contact.x) < 2 * EXIT_CLEAR]
        if not near:
            continue
        left = max((x for x in others if x < contact.x), default=None)
        right = min((x for x in others if x > contact.x), default=None)
        low = columns.xs[0] if left is None else left + EXIT_CLEAR
        high = columns.xs[-1] if right is None else right - EXIT_CLEAR
        if low <= high and all(x - low >= EXIT_CLEAR or high - x >= EXIT_CLEAR for x in near):
            found.add(contact.key)
    return found
