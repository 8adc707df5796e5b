# ----------------------------------------------------------------------------
# route.py  li1-first router with met1 as second layer
# ----------------------------------------------------------------------------
"""The grid's columns are the contact, pad, gate and pin x positions plus a
quarter-site raster, and its rows are the template's li1 and met1 rows.
Every node, edge and via is an element with its drawn rectangle, and two
elements conflict when their rectangles break the layer's spacing. Nets
are routed by negotiated congestion: conflicts are allowed but priced, the
price of contested elements grows every pass, and the result is taken only
from a pass without any conflict."""

import heapq
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy

from . import template as tp
from .rules import value as rv

SPACE = {"li1": rv("li_space"), "met1": rv("met1_space"), "mcon": rv("mcon_space")}
HALF_LI = rv("li_width") // 2                                          # 85
VIA_HALF_X = rv("mcon_size") // 2 + rv("met1_mcon_enc_dir")            # 145
VIA_HALF_Y = rv("mcon_size") // 2 + rv("met1_mcon_enc")                # 115
HALF_M1 = rv("met1_width") // 2                                        # 70
MCON_HALF = rv("mcon_size") // 2

LI_ROWS = ("VGND", "N", "R1", "PAD", "R2", "P", "P2", "VPWR")
ROW_Y = {"VGND": 0, "N": tp.ROW_N, "R1": tp.ROW_1, "PAD": tp.ROW_PAD, "R2": tp.ROW_2,
         "P": tp.ROW_P, "P2": tp.ROW_P2, "VPWR": tp.HEIGHT}
# met1 rows: vias land on n contacts (mcon at 0.51 um over the contact's li1),
# on the two channel rows and on the p row; M4 runs clear of the VPWR rail.
M1_ROWS = ("M1", "V1", "V2", "VP", "M4")
M1_Y = {"M1": 510, "V1": tp.ROW_1, "V2": tp.ROW_2, "VP": tp.ROW_P, "M4": 1930}
VIA_ROWS = {"M1": "N", "V1": "R1", "V2": "R2", "VP": "P"}
RAILS = ("VGND", "VPWR")

MET1_COST = 3
VIA_COST = 1500
PASSES = 40
PRESENT_START = 1000.0
PRESENT_GROWTH = 1.6
HISTORY_STEP = 800.0


class RouteError(Exception):
    def __init__(self, message, net=None, box=None, nets=()):
        super().__init__(message)
        self.net = net
        self.box = box
        self.nets = set(nets) or ({net} if net else set())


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
    dx, dy = gaps(a, b)
    return max(dx, dy) >= space


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def second_licon(frame, x):
    """A VPWR contact gets a second licon where its diffusion is tall
    enough. Other p contacts keep one, which leaves the li1 row above them
    free for routing."""
    if not any(c.x == x and c.row == "p" and c.net == "VPWR" for c in frame.contacts):
        return False
    top_needed = tp.ROW_P_SECOND + MCON_HALF + rv("diff_licon_enc")
    half = MCON_HALF + rv("diff_licon_enc")
    return any(d.row == "p" and d.x0 <= x - half and d.x1 >= x + half and d.y1 >= top_needed
               for d in frame.diffusion)


class Grid:
    def __init__(self, frame):
        self.frame = frame
        self.width = frame.width
        self.contacts = {(c.x, c.row): c for c in frame.contacts}
        self.pads = {p.x: p for p in frame.pads}
        self.pin_xs = [tp.PIN_X0 + tp.SITE_WIDTH * i for i in range(frame.width // tp.SITE_WIDTH)]
        xs = set(self.pin_xs) | set(frame.gates) | {c.x for c in frame.contacts} | set(self.pads)
        xs |= set(range(tp.PIN_X0 // 2, frame.width, tp.SITE_WIDTH // 4))
        self.xs = sorted(x for x in xs if 2 * HALF_LI <= x <= frame.width - 2 * HALF_LI)

        self.elements = []            # (layer, rect)
        self.element_index = {}
        self.nodes = {}               # (layer, x, row) -> element
        self.edges = {}               # node -> list of (node, [elements], cost)
        self._build()
        self._conflicts()

    # element bookkeeping
    def element(self, layer, rect):
        key = (layer, rect)
        if key not in self.element_index:
            self.element_index[key] = len(self.elements)
            self.elements.append(key)
        return self.element_index[key]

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

    def m1_rect(self, x, row):
        y = M1_Y[row]
        return (x - HALF_M1, y - HALF_M1, x + HALF_M1, y + HALF_M1)

    def via_pad(self, x, row):
        y = self.via_y(row)
        return (x - VIA_HALF_X, y - VIA_HALF_Y, x + VIA_HALF_X, y + VIA_HALF_Y)

    def mcon(self, x, row):
        y = self.via_y(row)
        return (x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)

    @staticmethod
    def via_y(row):
        return M1_Y["M1"] if row == "N" else ROW_Y[row]

    def _build(self):
        for x in self.xs:
            for row in LI_ROWS:
                self.nodes[("li1", x, row)] = self.element("li1", self.li_rect(x, row))
            for row in M1_ROWS:
                self.nodes[("met1", x, row)] = self.element("met1", self.m1_rect(x, row))

        def link(a, b, rects, cost):
            elements = [self.element(layer, rect) for layer, rect in rects]
            self.edges.setdefault(a, []).append((b, elements + [self.nodes[b]], cost))
            self.edges.setdefault(b, []).append((a, elements + [self.nodes[a]], cost))

        for left, right in zip(self.xs, self.xs[1:]):
            for row in LI_ROWS[1:-1]:
                y = ROW_Y[row]
                band = (left - HALF_LI, y - HALF_LI, right + HALF_LI, y + HALF_LI)
                link(("li1", left, row), ("li1", right, row), [("li1", band)], right - left)
            for row in M1_ROWS:
                y = M1_Y[row]
                band = (left - HALF_M1, y - HALF_M1, right + HALF_M1, y + HALF_M1)
                link(("met1", left, row), ("met1", right, row), [("met1", band)], (right - left) * MET1_COST)
        for x in self.xs:
            for lower, upper in zip(LI_ROWS, LI_ROWS[1:]):
                a, b = self.li_rect(x, lower), self.li_rect(x, upper)
                bar = (x - HALF_LI, min(a[1], b[1]), x + HALF_LI, max(a[3], b[3]))
                link(("li1", x, lower), ("li1", x, upper), [("li1", bar)], b[1] - a[1])
            for lower, upper in zip(M1_ROWS, M1_ROWS[1:]):
                a, b = self.m1_rect(x, lower), self.m1_rect(x, upper)
                bar = (x - HALF_M1, a[1], x + HALF_M1, b[3])
                link(("met1", x, lower), ("met1", x, upper), [("met1", bar)], (b[1] - a[1]) * MET1_COST)
            for m1row, lirow in VIA_ROWS.items():
                if lirow == "N" and (x, "n") not in self.contacts:
                    continue
                link(("li1", x, lirow), ("met1", x, m1row),
                     [("mcon", self.mcon(x, lirow)), ("met1", self.via_pad(x, lirow))], VIA_COST)

    def _conflicts(self):
        """Pairs of elements on one layer closer than its spacing."""
        self.conflicts = [set() for _ in self.elements]
        for layer, space in SPACE.items():
            members = [i for i, (element_layer, _) in enumerate(self.elements) if element_layer == layer]
            if not members:
                continue
            boxes = numpy.array([self.elements[i][1] for i in members])
            for row, index in enumerate(members):
                x0, y0, x1, y1 = boxes[row]
                dx = numpy.maximum(boxes[:, 0] - x1, x0 - boxes[:, 2])
                dy = numpy.maximum(boxes[:, 1] - y1, y0 - boxes[:, 3])
                close = numpy.nonzero(numpy.maximum(dx, dy) < space)[0]
                self.conflicts[index].update(members[k] for k in close)
            for index in members:
                self.conflicts[index].add(index)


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
        terminals.setdefault(contact.net, []).append([("li1", contact.x, row)])
    for pad in frame.pads:
        terminals.setdefault(pad.net, []).append([("li1", pad.x, "PAD")])
    for net in RAILS:
        if net in terminals:
            terminals[net].append([("li1", x, net) for x in grid.xs])
    return terminals


def forbidden_for(grid, fixed):
    """For each element, the nets whose fixed shapes it would touch. An
    element may be used only by a net when no other net is in its set."""
    owners = [set() for _ in grid.elements]
    for net, layer, rect in fixed:
        for index, (element_layer, element_rect) in enumerate(grid.elements):
            if element_layer == layer and not apart(rect, element_rect, SPACE[layer]):
                if layer == "mcon" and rect == element_rect:
                    continue
                owners[index].add(net)
    return owners


# ----------------------------------------------------------------------------
# Negotiated routing
# ----------------------------------------------------------------------------

class Usage:
    """pressure[e][net] counts the elements of net that conflict with e."""

    def __init__(self, grid):
        self.grid = grid
        self.pressure = [Counter() for _ in grid.elements]
        self.used = {}

    def add(self, net, elements):
        for element in elements:
            for other in self.grid.conflicts[element]:
                self.pressure[other][net] += 1
        self.used.setdefault(net, []).extend(elements)

    def remove(self, net):
        for element in self.used.pop(net, []):
            for other in self.grid.conflicts[element]:
                self.pressure[other][net] -= 1
                if not self.pressure[other][net]:
                    del self.pressure[other][net]

    def others(self, element, net):
        return sum(1 for owner in self.pressure[element] if owner != net)


def route(frame):
    grid = Grid(frame)
    fixed = fixed_shapes(grid)
    owners = forbidden_for(grid, fixed)
    terminals = net_terminals(grid)
    signal_nets = sorted((net for net in terminals if net not in RAILS),
                         key=lambda net: (-len(terminals[net]), net))
    order = [net for net in RAILS if net in terminals] + signal_nets
    ports = set(frame.ports)

    usage = Usage(grid)
    history = [0.0] * len(grid.elements)
    present = PRESENT_START
    paths, pins = {}, {}
    for number in range(1, PASSES + 1):
        for net in order:
            usage.remove(net)
            usage.remove("__pin__" + net)
            elements, pin = route_net(grid, usage, history, present, owners, net, terminals[net], net in ports)
            usage.add(net, elements)
            paths[net] = elements
            if pin:
                pins[net] = pin
                keepout = grid.element_index[("met1", grid.via_pad(*pin_node(pin)))]
                usage.add("__pin__" + net, [keepout])

        contested = [e for net in order for e in paths[net] if usage.others(e, net)]
        if not contested:
            try:
                result = _result(grid, fixed, paths, pins, number)
            except RouteError as error:
                if error.box is None:
                    raise
                # a notch that cannot be filled: price the net's shapes by it
                contested = [e for net in order for e in paths[net]
                             if grid.elements[e][0] != "mcon" and not apart(grid.elements[e][1], error.box, SPACE["li1"])]
            else:
                check_joined(frame, result)
                return result
        for element in set(contested):
            history[element] += HISTORY_STEP
        present *= PRESENT_GROWTH
    contested = set(contested)
    worst = Counter(net for net in order for e in paths[net] if e in contested)
    raise RouteError(f"{frame.name}: {len(contested)} contested elements after {number} passes "
                     f"(nets {', '.join(sorted(worst)) or 'none'})",
                     worst.most_common(1)[0][0] if worst else None, nets=set(worst))


def pin_node(pin):
    x, y = pin
    return x, ("R1" if y == tp.ROW_1 else "R2")


def route_net(grid, usage, history, present, owners, net, terminals, is_port):
    def price(element, avoid=frozenset()):
        if owners[element] - {net} or element in avoid:
            return None
        crowd = usage.others(element, net)
        return (history[element] + 1.0) * present * crowd + history[element] * 0.1

    elements, tree = connect(grid, price, net, terminals)
    if not is_port:
        return elements, None

    targets = [("li1", x, row) for x in grid.pin_xs for row in ("R1", "R2") if ("li1", x, row) in grid.nodes]
    keep_price, own = {}, {}
    for node in targets:
        keepout = grid.element_index[("met1", grid.via_pad(node[1], node[2]))]
        own[node] = own_met1(grid, elements, keepout)
        crowd = usage.others(keepout, net) + own[node]
        keep_price[node] = (history[keepout] + 1.0) * present * crowd

    # reach the pin in li1 alone where possible, so that no met1 of the
    # net's own comes near the crossing that the block's router uses
    li1_only = lambda element: price(element) if grid.elements[element][0] == "li1" else None
    found = search(grid, li1_only, tree, dict.fromkeys(targets, 0), end_price=keep_price)
    if found is None:
        found = search(grid, price, tree, dict.fromkeys(targets, 0), end_price=keep_price)
    if found is None:
        raise RouteError(f"{grid.frame.name}: net {net} cannot reach a pin crossing", net)
    nodes, steps = found
    pin_at = nodes[-1]

    # the chosen crossing sits by the net's own met1: route again with
    # that met1 kept away and the crossing as one more terminal
    if own[pin_at]:
        keepout = grid.element_index[("met1", grid.via_pad(pin_at[1], pin_at[2]))]
        avoid = frozenset(e for e in grid.conflicts[keepout] if grid.elements[e][0] == "met1")
        try:
            elements, tree = connect(grid, lambda e: price(e, avoid), net, terminals + [[pin_at]])
            steps = []
        except RouteError:
            pass
    return elements + steps, (pin_at[1], ROW_Y[pin_at[2]])


def connect(grid, price, net, terminals):
    elements = []
    tree = set(terminals[0])
    for node in tree:
        elements.append(grid.nodes[node])
    remaining = [list(t) for t in terminals[1:]]
    while remaining:
        targets = {node: i for i, t in enumerate(remaining) for node in t}
        found = search(grid, price, tree, targets)
        if found is None:
            raise RouteError(f"{grid.frame.name}: net {net} has no path", net)
        nodes, steps = found
        reached = targets[nodes[-1]]
        tree.update(nodes)
        # a rail terminal is one shape, so all of it joins the tree
        tree.update(remaining[reached])
        elements.extend(steps)
        remaining.pop(reached)
    return elements, tree


def own_met1(grid, elements, keepout):
    conflicts = grid.conflicts[keepout]
    return sum(1 for element in set(elements) if element in conflicts and grid.elements[element][0] == "met1")


def search(grid, price, sources, targets, end_price=None):
    """Dijkstra from every node of the tree to the cheapest target node."""
    cache = {}

    def cost_of(element):
        if element not in cache:
            cache[element] = price(element)
        return cache[element]

    best, previous, heap = {}, {}, []
    for node in sorted(sources):
        best[node] = 0.0
        heapq.heappush(heap, (0.0, node))
    end_price = end_price or {}
    done = set()
    while heap:
        cost, node = heapq.heappop(heap)
        if cost > best.get(node, float("inf")) or node in done:
            continue
        done.add(node)
        if node in targets:
            if node in end_price and ("end", node) not in best:
                best[("end", node)] = cost + end_price[node]
                heapq.heappush(heap, (cost + end_price[node], ("end", node)))
                continue
            if node not in end_price:
                return _trace(node, previous)
        if node[0] == "end":
            return _trace(node[1], previous)
        for other, elements, step_cost in grid.edges.get(node, ()):
            total = cost + step_cost
            for element in elements:
                extra = cost_of(element)
                if extra is None:
                    break
                total += extra
            else:
                if total < best.get(other, float("inf")):
                    best[other] = total
                    previous[other] = (node, elements)
                    heapq.heappush(heap, (total, other))
    return None


def _trace(node, previous):
    nodes, steps = [node], []
    while node in previous:
        node, elements = previous[node]
        nodes.append(node)
        steps.extend(elements)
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


def check_mcons(result):
    every = sorted({(net, rect) for net, shapes in result.shapes.items() for layer, rect in shapes if layer == "mcon"})
    for i, (net, a) in enumerate(every):
        for other, b in every[i + 1:]:
            if a != b and not apart(a, b, SPACE["mcon"]):
                raise RouteError(f"mcon of {net} and {other} closer than ct.2", net)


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
