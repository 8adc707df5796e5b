# ----------------------------------------------------------------------------
# route.py  li1-first router with met1 on the block's tracks
# ----------------------------------------------------------------------------
"""The grid's columns are the contact, pad, gate and pin x positions plus a
quarter-site raster. Its li1 rows are the template's routing rows, and its
met1 rows are the block's met1 tracks. Every node, edge and via is an
element with its drawn rectangle, and two elements conflict when their
rectangles break the layer's spacing, corners measured as the decks do.
Nets are routed by negotiated congestion: conflicts are allowed but
priced, the price of contested elements grows every pass, and the result
is taken only from a pass without any conflict."""

from dataclasses import dataclass, field

import klayout.db as kdb
import numpy
from scipy.sparse import csr_matrix
from scipy.sparse.csgraph import dijkstra

from . import template as tp
from .rules import value as rv

SPACE = {"li1": rv("li_space"), "met1": rv("met1_space"), "mcon": rv("mcon_space")}
LAYER_CODE = {"li1": 0, "met1": 1, "mcon": 2}
HALF_LI = rv("li_width") // 2                                          # 85
VIA_HALF_X = rv("mcon_size") // 2 + rv("met1_mcon_enc_dir")            # 145
VIA_HALF_Y = rv("mcon_size") // 2 + rv("met1_mcon_enc")                # 115
HALF_M1 = rv("met1_width") // 2                                        # 70
MCON_HALF = rv("mcon_size") // 2

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

LI_ROWS = ("VGND", "N", "R1", "PAD", "R2", "P", "P2", "VPWR")
ROW_Y = {"VGND": 0, "N": tp.ROW_N, "R1": tp.ROW_1, "PAD": tp.ROW_PAD, "R2": tp.ROW_2,
         "P": tp.ROW_P, "P2": tp.ROW_P2, "VPWR": tp.HEIGHT}

# met1 runs on the block's tracks; the outer two rows are the rails
M1_ROWS = ("T1", "T2", "T3", "T4", "T5")
M1_Y = dict(zip(M1_ROWS, tp.PIN_ROWS))
PAD_VIA = "TP"                       # met1 of a via on a poly contact pad
RAILS = ("VGND", "VPWR")

# li1 rows and the tracks their vias reach; every poly contact pad has one too
VIAS = {"N": "T1", "R1": "T2", "R2": "T3", "P": "T4", "P2": "T5"}

# Pin crossings off the li1 rows hang below or above a row's node.
PIN_ROWS = {tp.PIN_ROWS[0]: "N", tp.PIN_ROWS[1]: "R1", tp.PIN_ROWS[2]: "R2",
            tp.PIN_ROWS[3]: "P", tp.PIN_ROWS[4]: "P2"}

# ----------------------------------------------------------------------------
# Negotiation
# ----------------------------------------------------------------------------

MET1_COST = 3
VIA_COST = 1500
PASSES = 80
STALL = 20                  # passes without a new least count of contested elements
PRESENT_START = 1000.0
PRESENT_GROWTH = 1.6
HISTORY_STEP = 3000.0


class RouteError(Exception):
    """A frame that does not route. where names the column boundary or pad
    where the router ran out of room, as a tuple ("boundary", index) or
    ("pad", x), when it is known."""

    def __init__(self, message, net=None, box=None, nets=(), where=None):
        super().__init__(message)
        self.net = net
        self.box = box
        self.nets = set(nets) or ({net} if net else set())
        self.where = where
        self.places = [(where, 1)] if where else []
        self.passed_over = False


@dataclass
class Routed:
    width: int
    shapes: dict = field(default_factory=dict)       # net -> list of (layer, rect)
    pins: dict = field(default_factory=dict)         # port -> (x, y) pin crossing
    met1_nets: dict = field(default_factory=dict)    # net -> met1 area in nm2
    passes: int = 0

    def add(self, net, layer, rect):
        self.shapes.setdefault(net, []).append((layer, rect))


# ----------------------------------------------------------------------------
# Rectangle helpers
# ----------------------------------------------------------------------------

def gaps(a, b):
    return max(a[0] - b[2], b[0] - a[2]), max(a[1] - b[3], b[1] - a[3])


def apart(a, b, space):
    """Spacing as the decks measure it: across a corner the distance is
    Euclidean, so two via pads 0.11 um apart in y clear met1.2 at 0.09 um
    in x."""
    dx, dy = gaps(a, b)
    if dx > 0 and dy > 0:
        return dx * dx + dy * dy >= space * space
    return max(dx, dy) >= space


def too_close(boxes, box, space):
    """Vector form of not apart() for an array of boxes against one box."""
    dx = numpy.maximum(boxes[:, 0] - box[2], box[0] - boxes[:, 2])
    dy = numpy.maximum(boxes[:, 1] - box[3], box[1] - boxes[:, 3])
    corner = (dx > 0) & (dy > 0)
    near = numpy.maximum(dx, dy) < space
    near[corner] = (dx[corner] ** 2 + dy[corner] ** 2) < space * space
    return near


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def second_licon(frame, x):
    """A VPWR contact gets a second licon where its diffusion is tall
    enough, unless the frame keeps it to one (room.single_licons). Other p
    contacts keep one, which leaves the li1 row above them free for
    routing. The top enclosure is licon.5c's, because at the end
    of a diffusion the side enclosure is only licon.5a's."""
    if x in frame.single_licons or not any(c.x == x and c.row == "p" and c.net == "VPWR" for c in frame.contacts):
        return False
    top_needed = tp.ROW_P_SECOND + MCON_HALF + rv("diff_licon_enc_dir")
    half = MCON_HALF + rv("diff_licon_enc")
    return any(d.row == "p" and d.x0 <= x - half and d.x1 >= x + half and d.y1 >= top_needed
               for d in frame.diffusion)


class Columns:
    """The grid's x positions and the rectangles of its nodes, without
    its edges and conflicts."""

    def __init__(self, frame):
        self.frame = frame
        self.width = frame.width
        self.contacts = {(c.x, c.row): c for c in frame.contacts}
        self.pads = {p.x: p for p in frame.pads}
        self.pin_xs = [tp.PIN_X0 + tp.SITE_WIDTH * i for i in range(frame.width // tp.SITE_WIDTH)]
        xs = set(self.pin_xs) | set(frame.gates) | {c.x for c in frame.contacts} | set(self.pads)
        xs |= set(range(tp.PIN_X0 // 2, frame.width, tp.SITE_WIDTH // 4))
        self.xs = sorted(x for x in xs if 2 * HALF_LI <= x <= frame.width - 2 * HALF_LI)

    def second_licon(self, x):
        return (x, "p") in self.contacts and second_licon(self.frame, x)

    def li_rect(self, x, row):
        if row == "N" and (x, "n") in self.contacts:
            return (x - HALF_LI, tp.ROW_N - 165, x + HALF_LI, tp.ROW_N + 165)
        if row == "P" and (x, "p") in self.contacts:
            top = tp.ROW_P_SECOND + 165 if self.second_licon(x) else tp.ROW_P + 165
            return (x - HALF_LI, tp.ROW_P - 165, x + HALF_LI, top)
        if row == "PAD" and x in self.pads:
            return (x - HALF_LI, tp.PCON_BOTTOM - 80, x + HALF_LI, tp.PCON_TOP + 80)
        y = ROW_Y[row]
        return (x - HALF_LI, y - HALF_LI, x + HALF_LI, y + HALF_LI)

    @staticmethod
    def m1_rect(x, row):
        y = M1_Y[row]
        return (x - HALF_M1, y - HALF_M1, x + HALF_M1, y + HALF_M1)


class Grid(Columns):
    def __init__(self, frame):
        super().__init__(frame)
        self.elements = []            # (layer, rect)
        self.element_index = {}
        self.nodes = {}               # (layer, x, row) -> node number
        self.node_keys = []
        self.node_element = []
        self.edges = []               # node -> list of (node, edge number)
        self.edge_elements = []       # edge -> tuple of elements, the far node's last
        self.edge_step = []
        self.pin_keepout = {}         # pin node -> met1 via pad of the block's router
        self._build()
        self._conflicts()

    # element bookkeeping
    def element(self, layer, rect):
        key = (layer, tuple(rect))
        if key not in self.element_index:
            self.element_index[key] = len(self.elements)
            self.elements.append(key)
        return self.element_index[key]

    def node(self, key, rect):
        if key not in self.nodes:
            self.nodes[key] = len(self.node_keys)
            self.node_keys.append(key)
            self.node_element.append(self.element(key[0], rect))
            self.edges.append([])
        return self.nodes[key]

    def link(self, a, b, rects, cost):
        extra = tuple(self.element(layer, rect) for layer, rect in rects)
        for start, end in ((a, b), (b, a)):
            number = len(self.edge_elements)
            self.edge_elements.append(extra + (self.node_element[end],))
            self.edge_step.append(cost)
            self.edges[start].append((end, number))

    @staticmethod
    def via_pad(x, y):
        return (x - VIA_HALF_X, y - VIA_HALF_Y, x + VIA_HALF_X, y + VIA_HALF_Y)

    @staticmethod
    def mcon(x, y):
        return (x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)

    def _build(self):
        for x in self.xs:
            for row in LI_ROWS:
                self.node(("li1", x, row), self.li_rect(x, row))
            for row in M1_ROWS:
                self.node(("met1", x, row), self.m1_rect(x, row))

        # horizontal runs
        for left, right in zip(self.xs, self.xs[1:]):
            for row in LI_ROWS[1:-1]:
                y = ROW_Y[row]
                band = (left - HALF_LI, y - HALF_LI, right + HALF_LI, y + HALF_LI)
                self.link(self.nodes["li1", left, row], self.nodes["li1", right, row], [("li1", band)], right - left)
            for row in M1_ROWS:
                y = M1_Y[row]
                band = (left - HALF_M1, y - HALF_M1, right + HALF_M1, y + HALF_M1)
                self.link(self.nodes["met1", left, row], self.nodes["met1", right, row], [("met1", band)],
                          (right - left) * MET1_COST)

        for x in self.xs:
            # vertical li1
            for lower, upper in zip(LI_ROWS, LI_ROWS[1:]):
                a, b = self.li_rect(x, lower), self.li_rect(x, upper)
                bar = (x - HALF_LI, min(a[1], b[1]), x + HALF_LI, max(a[3], b[3]))
                self.link(self.nodes["li1", x, lower], self.nodes["li1", x, upper], [("li1", bar)],
                          abs(ROW_Y[upper] - ROW_Y[lower]))

            # vertical met1
            for lower, upper in zip(M1_ROWS, M1_ROWS[1:]):
                a, b = self.m1_rect(x, lower), self.m1_rect(x, upper)
                bar = (x - HALF_M1, a[1], x + HALF_M1, b[3])
                self.link(self.nodes["met1", x, lower], self.nodes["met1", x, upper], [("met1", bar)],
                          abs(M1_Y[upper] - M1_Y[lower]) * MET1_COST)

            # vias; off a contact the li1 row grows over the via's mcon
            for row, track in VIAS.items():
                y = M1_Y[track]
                rects = [("mcon", self.mcon(x, y)), ("met1", self.via_pad(x, y))]
                base = self.li_rect(x, row)
                mcon = self.mcon(x, y)
                if mcon[1] < base[1] or mcon[3] > base[3]:
                    rects.append(("li1", (x - HALF_LI, min(base[1], mcon[1]), x + HALF_LI, max(base[3], mcon[3]))))
                self.link(self.nodes["li1", x, row], self.nodes["met1", x, track], rects, VIA_COST)
            if x in self.pads:
                # the via pad itself is the met1 node; it joins both tracks it touches
                y = tp.PCON_Y
                node = self.node(("met1", x, PAD_VIA), self.via_pad(x, y))
                self.link(self.nodes["li1", x, "PAD"], node, [("mcon", self.mcon(x, y))], VIA_COST)
                for track in ("T2", "T3"):
                    a = self.via_pad(x, y)
                    b = self.m1_rect(x, track)
                    bar = (x - HALF_M1, min(a[1], b[1]), x + HALF_M1, max(a[3], b[3]))
                    self.link(node, self.nodes["met1", x, track], [("met1", bar)],
                              abs(M1_Y[track] - y) * MET1_COST)

        # met1 may drop onto a rail from the track next to it
        half_rail = tp.MET1_RAIL_WIDTH // 2
        for x in self.xs:
            for net, y, track in (("VGND", 0, "T1"), ("VPWR", tp.HEIGHT, "T5")):
                node = self.node(("met1", x, net), (x - HALF_M1, y - half_rail, x + HALF_M1, y + half_rail))
                a, b = self.m1_rect(x, track), (x - HALF_M1, y - half_rail, x + HALF_M1, y + half_rail)
                bar = (x - HALF_M1, min(a[1], b[1]), x + HALF_M1, max(a[3], b[3]))
                self.link(self.nodes["met1", x, track], node, [("met1", bar)], abs(M1_Y[track] - y) * MET1_COST)

        # pin crossings off the li1 rows
        for x in self.pin_xs:
            if ("li1", x, "N") not in self.nodes:
                continue
            for y, row in PIN_ROWS.items():
                keepout = self.element("met1", self.via_pad(x, y))
                if ROW_Y[row] == y:
                    self.pin_keepout[self.nodes["li1", x, row]] = keepout
                    continue
                rect = (x - HALF_LI, y - HALF_LI, x + HALF_LI, y + HALF_LI)
                node = self.node(("li1", x, f"Q{y}"), rect)
                base = self.li_rect(x, row)
                bar = (x - HALF_LI, min(base[1], rect[1]), x + HALF_LI, max(base[3], rect[3]))
                self.link(self.nodes["li1", x, row], node, [("li1", bar)], abs(y - ROW_Y[row]))
                self.pin_keepout[node] = keepout

        self.edge_step = numpy.array(self.edge_step, dtype=float)
        flat = [element for elements in self.edge_elements for element in elements]
        self.edge_flat = numpy.array(flat, dtype=numpy.int64)
        self.edge_start = numpy.cumsum([0] + [len(elements) for elements in self.edge_elements[:-1]])

    def _conflicts(self):
        """Pairs of elements on one layer closer than its spacing, each
        element with itself included, as index arrays. Candidate pairs
        come from one sweep over x for each layer."""
        count = len(self.elements)
        self.layer = numpy.array([LAYER_CODE[layer] for layer, _ in self.elements])
        self.boxes = numpy.array([rect for _, rect in self.elements], dtype=numpy.int64)
        self.conflicts = [None] * count
        for layer, space in SPACE.items():
            members = numpy.nonzero(self.layer == LAYER_CODE[layer])[0]
            if not len(members):
                continue
            order = members[numpy.argsort(self.boxes[members, 0], kind="stable")]
            boxes = self.boxes[order]
            widest = int((boxes[:, 2] - boxes[:, 0]).max())
            low = numpy.searchsorted(boxes[:, 0], boxes[:, 0] - widest - space, side="left")
            high = numpy.searchsorted(boxes[:, 0], boxes[:, 2] + space, side="right")
            counts = high - low
            first = numpy.repeat(numpy.arange(len(order)), counts)
            second = numpy.repeat(low - (numpy.cumsum(counts) - counts), counts) + numpy.arange(counts.sum())
            a, b = boxes[first], boxes[second]
            dx = numpy.maximum(a[:, 0] - b[:, 2], b[:, 0] - a[:, 2])
            dy = numpy.maximum(a[:, 1] - b[:, 3], b[:, 1] - a[:, 3])
            corner = (dx > 0) & (dy > 0)
            near = numpy.maximum(dx, dy) < space
            near[corner] = (dx[corner] ** 2 + dy[corner] ** 2) < space * space
            first, second = first[near], order[second[near]]
            bounds = numpy.searchsorted(first, numpy.arange(len(order) + 1))
            for position, element in enumerate(order):
                self.conflicts[element] = numpy.sort(second[bounds[position]:bounds[position + 1]])

    def conflict_list(self, elements):
        if not elements:
            return numpy.zeros(0, dtype=numpy.int64)
        return numpy.concatenate([self.conflicts[element] for element in elements])


# ----------------------------------------------------------------------------
# Fixed shapes and terminals
# ----------------------------------------------------------------------------

def fixed_shapes(grid):
    frame = grid.frame
    shapes = []
    for contact in frame.contacts:
        row = "N" if contact.row == "n" else "P"
        shapes.append((contact.net, "li1", grid.li_rect(contact.x, row)))
    for pad in frame.pads:
        shapes.append((pad.net, "li1", grid.li_rect(pad.x, "PAD")))
    width = frame.width
    shapes.append(("VGND", "li1", (0, -HALF_LI, width, HALF_LI)))
    shapes.append(("VPWR", "li1", (0, tp.HEIGHT - HALF_LI, width, tp.HEIGHT + HALF_LI)))
    half_rail = tp.MET1_RAIL_WIDTH // 2
    shapes.append(("VGND", "met1", (0, -half_rail, width, half_rail)))
    shapes.append(("VPWR", "met1", (0, tp.HEIGHT - half_rail, width, tp.HEIGHT + half_rail)))
    for x in grid.pin_xs:
        for y, net in ((0, "VGND"), (tp.HEIGHT, "VPWR")):
            shapes.append((net, "mcon", (x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)))
    return shapes


def net_terminals(grid):
    """Each terminal is a list of nodes, any one of which connects it."""
    frame = grid.frame
    terminals = {}
    for contact in frame.contacts:
        row = "N" if contact.row == "n" else "P"
        terminals.setdefault(contact.net, []).append([grid.nodes["li1", contact.x, row]])
    for pad in frame.pads:
        terminals.setdefault(pad.net, []).append([grid.nodes["li1", pad.x, "PAD"]])
    for net in RAILS:
        if net in terminals:
            terminals[net].append([grid.nodes[layer, x, net] for layer in ("li1", "met1") for x in grid.xs])
    return terminals


def owners_of(grid, fixed, nets):
    """owners[e, k] is set where a fixed shape of nets[k] lies within
    spacing of element e. Only that net may use e then. An mcon element
    equal to one of a rail's own mcons is left out of the rail's, so no net
    is kept off it by the rail; no mcon of the grid lies on a rail."""
    owners = numpy.zeros((len(grid.elements), len(nets)), dtype=bool)
    column = {net: k for k, net in enumerate(nets)}
    for net, layer, rect in fixed:
        members = numpy.nonzero(grid.layer == LAYER_CODE[layer])[0]
        close = members[too_close(grid.boxes[members], rect, SPACE[layer])]
        if layer == "mcon":
            close = close[numpy.any(grid.boxes[close] != numpy.array(rect), axis=1)]
        owners[close, column[net]] = True
    return owners


# ----------------------------------------------------------------------------
# Negotiated routing
# ----------------------------------------------------------------------------

class Usage:
    """pressure[e, k] counts the elements of net k that conflict with e.
    A port's pin keepout counts as its own net's element."""

    def __init__(self, grid, nets):
        self.grid = grid
        self.nets = list(nets)
        self.column = {net: k for k, net in enumerate(self.nets)}
        self.pressure = numpy.zeros((len(grid.elements), len(self.nets)), dtype=numpy.int32)
        self.used = {}

    def _counts(self, elements):
        return numpy.bincount(self.grid.conflict_list(elements), minlength=len(self.pressure)).astype(numpy.int32)

    def add(self, net, elements):
        if elements:
            self.pressure[:, self.column[net]] += self._counts(elements)
        self.used.setdefault(net, []).extend(elements)

    def remove(self, net):
        elements = self.used.pop(net, [])
        if elements:
            self.pressure[:, self.column[net]] -= self._counts(elements)

    def crowd(self, net):
        """Number of other nets near each element."""
        busy = self.pressure > 0
        return busy.sum(axis=1) - busy[:, self.column[net]]


def route(frame):
    grid = Grid(frame)
    fixed = fixed_shapes(grid)
    terminals = net_terminals(grid)
    signal_nets = sorted((net for net in terminals if net not in RAILS),
                         key=lambda net: (-len(terminals[net]), net))
    order = [net for net in RAILS if net in terminals] + signal_nets
    nets = sorted(set(order) | {net for net, _, _ in fixed})
    owners = owners_of(grid, fixed, nets)
    owned = owners.sum(axis=1)
    ports = set(frame.ports)

    usage = Usage(grid, nets)
    history = numpy.zeros(len(grid.elements))
    present = PRESENT_START
    paths, pins, keep = {}, {}, {}
    least, least_pass = None, 0
    dirty = set(order)
    for number in range(1, PASSES + 1):
        # only the nets with a contested element are routed again
        for net in order:
            if net not in dirty:
                continue
            usage.remove(net)
            k = usage.column[net]
            forbidden = owned - owners[:, k] > 0
            crowd = usage.crowd(net)
            price = (history + 1.0) * present * crowd + history * 0.1
            price[forbidden] = numpy.inf
            elements, pin = route_net(grid, price, net, terminals[net], net in ports)
            paths[net] = elements
            keep[net] = []
            if pin is not None:
                pins[net] = pin[:2]
                keep[net] = [pin[2]]
            usage.add(net, elements + keep[net])

        contested, dirty = set(), set()
        for net in order:
            crowd = usage.crowd(net)
            touched = [element for element in paths[net] + keep[net] if crowd[element]]
            if touched:
                contested.update(touched)
                dirty.add(net)
        if not contested:
            try:
                result = _result(grid, fixed, paths, pins, number)
            except RouteError as error:
                if error.box is None:
                    raise
                # a notch that cannot be filled, or two vias of one net too
                # close: price the net's shapes by it
                contested = {e for e in paths[error.net]
                             if not apart(grid.elements[e][1], error.box, SPACE[grid.elements[e][0]])}
                dirty = {error.net}
            else:
                check_joined(frame, result)
                return result
        if least is None or len(contested) < least:
            least, least_pass = len(contested), number
        if number - least_pass >= STALL:
            break
        history[list(contested)] += HISTORY_STEP
        present *= PRESENT_GROWTH

    worst = {}
    for net in order:
        for element in paths[net]:
            if element in contested:
                worst[net] = worst.get(net, 0) + 1
    places = crowded_places(grid, contested)
    where = places[0][0] if places else None
    error = RouteError(f"{frame.name}: {len(contested)} contested elements after {number} passes "
                       f"(nets {', '.join(sorted(worst)) or 'none'}), most of them {describe(frame, where)}",
                       max(sorted(worst), key=worst.get) if worst else None, nets=set(worst), where=where)
    error.places = places
    raise error


def crowded_places(grid, contested):
    """Votes of the contested elements for the column boundary or pad
    nearest to each, largest first, the first on equal votes."""
    frame = grid.frame
    places = [("boundary", index, (left + right) // 2)
              for index, (left, right) in enumerate(zip(frame.gates, frame.gates[1:]))]
    places += [("pad", pad.x, pad.x) for pad in frame.pads]
    votes = {}
    if not places:
        return []
    for element in sorted(contested):
        x0, _, x1, _ = grid.elements[element][1]
        centre = (x0 + x1) // 2
        kind, key, _ = min(places, key=lambda place: (abs(place[2] - centre), place[0], place[1]))
        votes[kind, key] = votes.get((kind, key), 0) + 1
    return sorted(votes.items(), key=lambda item: (-item[1], item[0]))


def describe(frame, where):
    if where is None:
        return "nowhere in particular"
    kind, key = where
    if kind == "pad":
        return f"at the poly contact pad at x = {tp.um(key)} um"
    return f"at the boundary between columns {key} and {key + 1}"


def route_net(grid, price, net, terminals, is_port):
    edge_cost = edge_costs(grid, price)
    elements, tree = connect(grid, edge_cost, price, net, terminals)
    if not is_port:
        return elements, None

    # a pin crossing whose via pad keeps clear of other nets' met1
    end_price = {}
    for node, keepout in grid.pin_keepout.items():
        if numpy.isfinite(price[grid.node_element[node]]):
            end_price[node] = price[keepout]
    found = search(grid, edge_cost, tree, end_price, net)
    if found is None:
        raise RouteError(f"{grid.frame.name}: net {net} cannot reach a pin crossing", net)
    nodes, steps = found
    pin_node = nodes[-1]
    _, x, row = grid.node_keys[pin_node]
    y = int(row[1:]) if row.startswith("Q") else ROW_Y[row]
    return elements + steps, (x, y, grid.pin_keepout[pin_node])


def edge_costs(grid, price):
    """Step cost plus the price of every element of each edge; infinite
    where an element is forbidden to the net."""
    summed = numpy.add.reduceat(price[grid.edge_flat], grid.edge_start)
    return grid.edge_step + summed


def connect(grid, edge_cost, price, net, terminals):
    tree = set(terminals[0])
    elements = [grid.node_element[node] for node in tree]
    remaining = [list(t) for t in terminals[1:]]
    while remaining:
        targets = {node: 0.0 for t in remaining for node in t if numpy.isfinite(price[grid.node_element[node]])}
        found = search(grid, edge_cost, tree, targets, net)
        if found is None:
            raise RouteError(f"{grid.frame.name}: net {net} has no path", net)
        nodes, steps = found
        reached = next(index for index, t in enumerate(remaining) if nodes[-1] in t)
        tree.update(nodes)
        # a rail terminal is one shape, so all of it joins the tree
        tree.update(remaining[reached])
        elements.extend(steps)
        remaining.pop(reached)
    return elements, tree


def _graph(grid):
    """The grid's edges in compressed rows, kept on the grid: each row
    holds one node's edges, and order maps the rows' entries to edge
    numbers."""
    graph = getattr(grid, "_csr", None)
    if graph is None:
        entries = sorted((start, end, number) for start, edges in enumerate(grid.edges) for end, number in edges)
        starts = numpy.array([start for start, _, _ in entries], dtype=numpy.int64)
        indptr = numpy.searchsorted(starts, numpy.arange(len(grid.edges) + 1))
        indices = numpy.array([end for _, end, _ in entries], dtype=numpy.int32)
        order = numpy.array([number for _, _, number in entries], dtype=numpy.int64)
        between = {(start, end): number for start, end, number in entries}
        if len(between) < len(entries):
            # the trace maps a step back to its edge by its two nodes
            start, end = next((start, end) for (start, end, _), (start_2, end_2, _) in zip(entries, entries[1:])
                              if (start, end) == (start_2, end_2))
            raise RouteError(f"{grid.frame.name}: two edges join nodes {start} and {end} of the grid", None)
        matrix = csr_matrix((numpy.zeros(len(order)), indices, indptr), shape=(len(grid.edges),) * 2)
        graph = grid._csr = (matrix, order, between)
    return graph


def search(grid, edge_cost, sources, targets, net):
    """Dijkstra from every node of the tree to the cheapest target, where
    each target adds its own end price. A step cost under zero is a fault
    of the grid, never a route."""
    if not targets:
        return None
    matrix, order, between = _graph(grid)
    data = numpy.asarray(edge_cost, dtype=float)[order]
    if (data < 0).any():
        raise RouteError(f"{grid.frame.name}: a step of net {net} costs less than nothing", net)
    count = len(grid.edges)
    matrix.data = data
    distances, predecessors, _ = dijkstra(matrix, directed=True, indices=sorted(sources), min_only=True,
                                          return_predecessors=True)
    ends = [(distances[node] + price, node) for node, price in targets.items()]
    total, end = min(ends, default=(float("inf"), None))
    if not numpy.isfinite(total):
        return None
    previous, node = {}, end
    for _ in range(count):
        before = int(predecessors[node])
        if before < 0:
            break
        previous[node] = (before, between[before, node])
        node = before
    return _trace(end, previous, grid, net)


def _trace(node, previous, grid, net):
    """Nodes and elements of the path that ends at node. A path that meets
    a node twice is a fault of the grid, never a route."""
    nodes, steps, seen = [node], [], {node}
    while node in previous:
        node, edge = previous[node]
        if node in seen:
            raise RouteError(f"{grid.frame.name}: the path of net {net} meets node {grid.node_keys[node]} "
                             f"twice", net)
        seen.add(node)
        nodes.append(node)
        steps.extend(grid.edge_elements[edge])
    return list(reversed(nodes)), steps


# ----------------------------------------------------------------------------
# Result and clean-up
# ----------------------------------------------------------------------------

def _result(grid, fixed, paths, pins, passes):
    result = Routed(width=grid.width, pins=dict(pins), passes=passes)
    for net in sorted(paths):
        for element in sorted(set(paths[net])):
            layer, rect = grid.elements[element]
            result.add(net, layer, rect)
    for net, layer, rect in fixed:
        result.add(net, layer, rect)
    fill_notches(result)
    if grow_small_pieces(result):
        fill_notches(result)
    fill_small_holes(result)
    check_widths(result)
    check_mcons(result)
    result.met1_nets = met1_areas(result)
    return result


def met1_areas(result):
    """Merged met1 area of each signal net, in nm2."""
    areas = {}
    for net, shapes in sorted(result.shapes.items()):
        region = kdb.Region()
        for layer, rect in shapes:
            if layer == "met1":
                region.insert(kdb.Box(*rect))
        if net not in RAILS and not region.is_empty():
            areas[net] = region.merged().area()
    return areas


def fill_notches(result):
    """Close gaps below the spacing inside one net's merged shapes; such a
    gap is a notch to the DRC decks. A fill must stay clear of other nets.

    The Euclidean check, as in the decks, carries a pair on past a corner
    and cuts the other edge where a circle round the corner meets it, off
    the grid. The fill therefore spans only the stretch where the two edges
    face each other. Corners that face only each other are bridged by the
    pair's box, widened out to the grid."""

    def notch_fill(pair):
        box = pair.bbox()
        upright = pair.first.dx() == 0
        spans = [sorted((edge.y1, edge.y2) if upright else (edge.x1, edge.x2)) for edge in (pair.first, pair.second)]
        low, high = max(spans[0][0], spans[1][0]), min(spans[0][1], spans[1][1])
        if low >= high:
            low, high = (box.bottom, box.top) if upright else (box.left, box.right)
            low, high = low // tp.GRID * tp.GRID, tp.snap_up(high)
        if upright:
            return (box.left, low, box.right, high)
        return (low, box.bottom, high, box.top)

    for layer in ("li1", "met1"):
        space = SPACE[layer]
        for net, shapes in result.shapes.items():
            region = kdb.Region()
            for shape_layer, rect in shapes:
                if shape_layer == layer:
                    region.insert(kdb.Box(*rect))
            region.merge()
            for _ in range(3):
                pairs = region.space_check(space)
                if pairs.is_empty():
                    break
                for pair in pairs.each():
                    fill = notch_fill(pair)
                    for other, other_shapes in result.shapes.items():
                        if other == net:
                            continue
                        for other_layer, rect in other_shapes:
                            if other_layer == layer and not apart(fill, rect, space):
                                raise RouteError(f"notch on {net} ({layer}) cannot be filled", net, fill)
                    shapes.append((layer, fill))
                    region.insert(kdb.Box(*fill))
                region.merge()
            else:
                raise RouteError(f"notch on {net} ({layer}) remains after filling", net)


MIN_AREA = {"li1": rv("li_area"), "met1": rv("met1_area")}
MIN_WIDTH = {"li1": rv("li_width"), "met1": rv("met1_width")}


def _pieces(shapes, layer):
    """A net's merged shapes on one layer, pieces that touch at a corner
    taken as one, as the decks see them."""
    region = kdb.Region()
    for shape_layer, rect in shapes:
        if shape_layer == layer:
            region.insert(kdb.Box(*rect))
    return region.merged(True, 0)


def _clear(result, net, layer, rect, keepouts):
    """True when rect keeps the layer's spacing to every other net and to
    the pin keepouts of other ports, and the cell's side clearance."""
    if rect[0] < HALF_LI or rect[2] > result.width - HALF_LI:
        return False
    space = SPACE[layer]
    for other, shapes in result.shapes.items():
        if other == net:
            continue
        for other_layer, other_rect in shapes:
            if other_layer == layer and not apart(rect, other_rect, space):
                return False
    return all(apart(rect, keepout, space) for port, keepout in keepouts if port != net)


def grow_small_pieces(result):
    """A piece of li1 or met1 under the layer's least area, such as a pin
    stub reached through a via, grows out of one side of its bounding box
    by what it lacks, on the first side that keeps clear of other nets.
    Returns whether anything grew; raises RouteError with the piece's box
    where no side has room."""
    keepouts = [(port, Grid.via_pad(x, y)) for port, (x, y) in result.pins.items()]
    grown = False
    for layer in ("li1", "met1"):
        least = MIN_AREA[layer]
        for net in sorted(result.shapes):
            for polygon in _pieces(result.shapes[net], layer).each():
                lacking = least - polygon.area()
                if lacking <= 0:
                    continue
                box = polygon.bbox()
                x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
                across_x = tp.snap_up(-(-lacking // (y1 - y0)))
                across_y = tp.snap_up(-(-lacking // (x1 - x0)))
                sides = [(x1, y0, x1 + across_x, y1), (x0 - across_x, y0, x0, y1),
                         (x0, y1, x1, y1 + across_y), (x0, y0 - across_y, x1, y0)]
                for side in sides:
                    if _clear(result, net, layer, side, keepouts):
                        result.add(net, layer, side)
                        grown = True
                        break
                else:
                    raise RouteError(f"{layer} of {net} at ({tp.um(x0)}, {tp.um(y0)}) um is under the least "
                                     f"area and has no room to grow", net, (x0, y0, x1, y1))
    return grown


MIN_HOLE = rv("met1_hole_area")


def fill_small_holes(result):
    """A hole that a net's met1 encloses with less than the least area is
    filled with the net's met1. Another net's met1 and its spacing need
    more room than such a hole has, but a fill that would come near one
    raises RouteError with the hole's box all the same."""
    for net in sorted(result.shapes):
        holes = _pieces(result.shapes[net], "met1").holes()
        for hole in holes.each():
            if hole.area() >= MIN_HOLE:
                continue
            for box in kdb.Region(hole).decompose_trapezoids_to_region(1).each():
                rect = tuple(getattr(box.bbox(), side) for side in ("left", "bottom", "right", "top"))
                for other, shapes in result.shapes.items():
                    if other != net and any(layer == "met1" and not apart(rect, other_rect, SPACE["met1"])
                                            for layer, other_rect in shapes):
                        raise RouteError(f"met1 hole of {net} at ({tp.um(rect[0])}, {tp.um(rect[1])}) um "
                                         f"cannot be filled", net, rect)
                result.add(net, "met1", rect)


def check_widths(result):
    """Raises RouteError where a net's merged li1 or met1 is narrower than
    the layer's width, as where two pieces meet only at a corner."""
    for layer in ("li1", "met1"):
        for net in sorted(result.shapes):
            pieces = _pieces(result.shapes[net], layer)
            narrow = [pair.bbox() for pair in pieces.width_check(MIN_WIDTH[layer]).each()]
            # pieces that meet only at a corner join when corners are not kept
            # apart; the corner between them has no width
            joined = _region(rect for shape_layer, rect in result.shapes[net] if shape_layer == layer).merged(False, 0)
            if joined.count() < pieces.count():
                polygons = list(pieces.each())
                for index, polygon in enumerate(polygons):
                    for other in polygons[index + 1:]:
                        if (kdb.Region(polygon).sized(1) & kdb.Region(other)).is_empty():
                            continue
                        narrow.append((kdb.Region(polygon).sized(1) & kdb.Region(other).sized(1)).bbox())
            for box in narrow:
                raise RouteError(f"{layer} of {net} is narrower than {tp.um(MIN_WIDTH[layer])} um at "
                                 f"({tp.um(box.left)}, {tp.um(box.bottom)}) um", net,
                                 (box.left, box.bottom, box.right, box.top))


def check_mcons(result):
    every = sorted({(net, rect) for net, shapes in result.shapes.items() for layer, rect in shapes if layer == "mcon"})
    for i, (net, a) in enumerate(every):
        for other, b in every[i + 1:]:
            if a != b and not apart(a, b, SPACE["mcon"]):
                box = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                raise RouteError(f"mcon of {net} and {other} closer than ct.2", net, box)


# ----------------------------------------------------------------------------
# Connection check
# ----------------------------------------------------------------------------

class UnjoinedError(RouteError):
    """Routed shapes that leave a net in pieces or touch another net."""


def net_terminals_drawn(frame, routed):
    """Each net's terminals as (layer, box, name) from the drawn cell, not
    from the routing grid: the licon of every diffusion contact and poly
    pad, the met1 rail and every pin crossing. A rail comes first, so that
    the walk of a supply starts there."""
    half = tp.CONTACT_HALF
    terminals = {}
    for net in RAILS:
        y = 0 if net == "VGND" else tp.HEIGHT
        rail_half = tp.MET1_RAIL_WIDTH // 2
        terminals[net] = [("met1", (0, y - rail_half, frame.width, y + rail_half), f"{net} rail")]
    for contact in frame.contacts:
        y = tp.ROW_N if contact.row == "n" else tp.ROW_P
        box = (contact.x - half, y - half, contact.x + half, y + half)
        terminals.setdefault(contact.net, []).append(("li1", box, f"{contact.row} contact at x = {tp.um(contact.x)}"))
    for pad in frame.pads:
        box = (pad.x - half, tp.PCON_BOTTOM, pad.x + half, tp.PCON_TOP)
        terminals.setdefault(pad.net, []).append(("li1", box, f"poly contact at x = {tp.um(pad.x)}"))
    for port, (x, y) in sorted(routed.pins.items()):
        box = (x - HALF_LI, y - HALF_LI, x + HALF_LI, y + HALF_LI)
        terminals.setdefault(port, []).append(("li1", box, f"pin at ({tp.um(x)}, {tp.um(y)})"))
    return terminals


def _region(boxes):
    region = kdb.Region()
    for box in boxes:
        region.insert(kdb.Box(*box))
    return region


def unreached(shapes, terminals):
    """Terminals of one net that its wires do not join to the first one.
    Pieces are the net's merged li1 and met1 polygons, with kissing corners
    kept apart. Two pieces are joined by an mcon that overlaps both, and a
    terminal by a piece on its layer that overlaps its box."""
    pieces = []
    for layer in ("li1", "met1"):
        merged = _region(box for shape_layer, box in shapes if shape_layer == layer).merged(True, 0)
        pieces += [(layer, kdb.Region(polygon)) for polygon in merged.each()]

    def touching(layer, box):
        probe = _region([box])
        return {index for index, (piece_layer, piece) in enumerate(pieces)
                if piece_layer == layer and not (piece & probe).is_empty()}

    links = {index: set() for index in range(len(pieces))}
    for shape_layer, box in shapes:
        if shape_layer != "mcon":
            continue
        joined = touching("li1", box) | touching("met1", box)
        for index in joined:
            links[index] |= joined

    reach = [touching(layer, box) for layer, box, _ in terminals]
    seen, frontier = set(reach[0]), list(reach[0])
    while frontier:
        for other in links[frontier.pop()]:
            if other not in seen:
                seen.add(other)
                frontier.append(other)
    return [name for (_, _, name), found in zip(terminals, reach) if not found or not found & seen]


def shorted(routed):
    """Pairs of nets whose li1, met1 or mcon shapes touch or overlap."""
    pairs = set()
    for layer in ("li1", "met1", "mcon"):
        regions = {net: _region(box for shape_layer, box in shapes if shape_layer == layer)
                   for net, shapes in routed.shapes.items()}
        nets = sorted(net for net, region in regions.items() if not region.is_empty())
        for index, net in enumerate(nets):
            for other in nets[index + 1:]:
                if not regions[net].interacting(regions[other]).is_empty():
                    pairs.add((net, other))
    return sorted(pairs)


def check_joined(frame, routed):
    """Walk every net's wires, contacts and vias from its first terminal.
    Raises UnjoinedError naming each net left in pieces and each pair of
    nets that touch."""
    problems, nets = [], set()
    for net, terminals in sorted(net_terminals_drawn(frame, routed).items()):
        missing = unreached(routed.shapes.get(net, []), terminals)
        if missing:
            problems.append(f"net {net} does not reach its {', '.join(missing)} from its {terminals[0][2]}")
            nets.add(net)
    for net, other in shorted(routed):
        problems.append(f"nets {net} and {other} touch")
        nets.update((net, other))
    if problems:
        raise UnjoinedError(f"{frame.name}: routing left {len(problems)} fault(s): " + "; ".join(problems),
                            nets=nets)
