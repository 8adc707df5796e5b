# ----------------------------------------------------------------------------
# place_exact.py  Least diffusion break count by best-first search
# ----------------------------------------------------------------------------

import heapq

from .model import Finger

EXPANSIONS = 2_000_000     # search states expanded before giving up


class ExactError(Exception):
    """Fingers that cannot be read, or a search that ended without a proof."""


# ----------------------------------------------------------------------------
# Lower bound
# ----------------------------------------------------------------------------

def strips_needed(edges, end):
    """Fewest strips that hold these diffusion edges when one strip may go
    on from net end for free. Every component of the graph needs one strip,
    or one for each pair of its odd nets where that is more. A pendant edge
    at end stands for the strip already open."""
    if not edges:
        return 0
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    degree = {}
    if end is not None:
        edges = edges + [(end, ("open",))]
    for left, right in edges:
        degree[left] = degree.get(left, 0) + 1
        degree[right] = degree.get(right, 0) + 1
        parent[root(left)] = root(right)
    odd = {}
    for net, count in degree.items():
        odd[root(net)] = odd.get(root(net), 0) + count % 2
    return sum(max(1, count // 2) for count in odd.values()) - (1 if end is not None else 0)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def fewest_breaks(fingers, expansions=EXPANSIONS):
    """The least number of diffusion breaks, n strip and p strip together,
    over every pairing of fingers into columns of their gate net, every
    column order and every flip.

    Columns are laid from left to right. A state is the set of fingers still
    to place and the net at the open end of each strip. A column takes one
    finger of each row on one gate net, or one finger alone where its gate
    has more fingers left in that row than in the other. A finger that does
    not start on the open net starts a new strip. The first state with
    nothing left to place, taken in order of strips so far plus the lower
    bound, has the least strips. A search that expands more states than
    allowed raises ExactError."""
    fingers = list(fingers)
    if not fingers:
        raise ExactError("no fingers")
    for finger in fingers:
        if not isinstance(finger, Finger) or finger.kind not in ("n", "p"):
            raise ExactError(f"not an n or p finger: {finger!r}")

    # fingers that differ only in name are taken in input order
    kinds, kind_of = [], []
    for finger in fingers:
        key = (finger.kind, finger.gate, finger.w, tuple(sorted((finger.left, finger.right))))
        if key not in kinds:
            kinds.append(key)
        kind_of.append(kinds.index(key))

    everything = (1 << len(fingers)) - 1
    row_mask = {row: sum(1 << index for index, finger in enumerate(fingers) if finger.kind == row)
                for row in "np"}
    gate_mask = {}
    for index, finger in enumerate(fingers):
        gate_mask.setdefault((finger.gate, finger.kind), 0)
        gate_mask[finger.gate, finger.kind] |= 1 << index
    gates = sorted({finger.gate for finger in fingers})

    def members(mask):
        return [index for index in range(len(fingers)) if mask >> index & 1]

    def orientations(index):
        finger = fingers[index]
        if finger.left == finger.right:
            return [(finger.left, finger.right)]
        return [(finger.left, finger.right), (finger.right, finger.left)]

    known = {}

    def row_bound(mask, end):
        if (mask, end) not in known:
            edges = [(fingers[index].left, fingers[index].right) for index in members(mask)]
            known[mask, end] = strips_needed(edges, end)
        return known[mask, end]

    def bound(left, end_n, end_p):
        return row_bound(left & row_mask["n"], end_n) + row_bound(left & row_mask["p"], end_p)

    def firsts(mask):
        seen, found = set(), []
        for index in members(mask):
            if kind_of[index] not in seen:
                seen.add(kind_of[index])
                found.append(index)
        return found

    def columns(left):
        for gate in gates:
            n_left = left & gate_mask.get((gate, "n"), 0)
            p_left = left & gate_mask.get((gate, "p"), 0)
            if not n_left and not p_left:
                continue
            n_side, p_side = firsts(n_left), firsts(p_left)
            for n_index in n_side:
                for p_index in p_side:
                    yield n_index, p_index
            n_count, p_count = bin(n_left).count("1"), bin(p_left).count("1")
            if n_count > p_count:
                for n_index in n_side:
                    yield n_index, None
            if p_count > n_count:
                for p_index in p_side:
                    yield None, p_index

    start = (everything, None, None)
    queue = [(bound(*start), 0, 0, start)]
    best = {start: 0}
    order = 0
    expanded = 0
    while queue:
        _, negative, _, state = heapq.heappop(queue)
        strips = -negative
        if best.get(state) != strips:
            continue
        left, end_n, end_p = state
        if not left:
            return strips - sum(1 for row in "np" if row_mask[row])
        expanded += 1
        if expanded > expansions:
            raise ExactError(f"no proof of the least break count within {expansions} states")
        for n_index, p_index in columns(left):
            for n_nets in orientations(n_index) if n_index is not None else [None]:
                for p_nets in orientations(p_index) if p_index is not None else [None]:
                    opened = ((n_nets is not None and n_nets[0] != end_n)
                              + (p_nets is not None and p_nets[0] != end_p))
                    taken = (1 << n_index if n_index is not None else 0) | (1 << p_index if p_index is not None else 0)
                    after = (left & ~taken, n_nets[1] if n_nets else None, p_nets[1] if p_nets else None)
                    total = strips + opened
                    if total < best.get(after, total + 1):
                        best[after] = total
                        order += 1
                        heapq.heappush(queue, (total + bound(*after), -total, order, after))
    raise ExactError("the search ended without placing every finger")
