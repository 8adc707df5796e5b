# ----------------------------------------------------------------------------
# place_exact.py  Exhaustive placement by dynamic programming over subsets
# ----------------------------------------------------------------------------

import itertools

from .place import ROWS, cheapest, make_placement, pairings


# ----------------------------------------------------------------------------
# Column states
# ----------------------------------------------------------------------------

def column_flips(column):
    """Flip choices of one column. An empty row is never flipped."""
    choices = [(False, True) if column.finger(row) else (False,) for row in ROWS]
    return list(itertools.product(*choices))


def row_masks(columns):
    return {row: sum(1 << index for index, column in enumerate(columns) if column.finger(row))
            for row in ROWS}


def boundary_cuts(columns, left, left_flips, right, right_flips, remaining, masks):
    """Rows cut between two neighbouring columns. A row whose left column has
    a finger is cut when the next occupied column of that row, still to be
    placed, does not abut it. Cuts fall on the left column as in row_cuts."""
    cuts = 0
    for side, row in enumerate(ROWS):
        finger = columns[left].finger(row)
        if finger is None or not remaining & masks[row]:
            continue
        neighbour = columns[right].finger(row)
        if neighbour is None or finger.nets(left_flips[side])[1] != neighbour.nets(right_flips[side])[0]:
            cuts += 1
    return cuts


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def exact_columns(columns):
    """Least (boundaries, pads, row breaks) order and flips for one pairing.
    The state is the placed set, the last column and its flips, and costs
    are tuples added element by element."""
    count = len(columns)
    full = (1 << count) - 1
    masks = row_masks(columns)
    flips = [column_flips(column) for column in columns]

    best = {}
    for index in range(count):
        for flip in flips[index]:
            best[1 << index, index, flip] = ((0, 1, 0), None)

    for placed in range(1, full + 1):
        remaining = full & ~placed
        for last in range(count):
            if not placed >> last & 1:
                continue
            for last_flip in flips[last]:
                state = (placed, last, last_flip)
                if state not in best:
                    continue
                total = best[state][0]
                for index in range(count):
                    if not remaining >> index & 1:
                        continue
                    for flip in flips[index]:
                        cuts = boundary_cuts(columns, last, last_flip, index, flip, remaining, masks)
                        pad = 0 if columns[last].gate == columns[index].gate else 1
                        step = (total[0] + (1 if cuts else 0), total[1] + pad, total[2] + cuts)
                        target = (placed | 1 << index, index, flip)
                        if target not in best or step < best[target][0]:
                            best[target] = (step, state)

    finals = [(best[state][0], state) for state in best if state[0] == full]
    state = min(finals, key=lambda final: final[0])[1]
    order, order_flips = [], []
    while state is not None:
        order.append(columns[state[1]])
        order_flips.append(state[2])
        state = best[state][1]
    return make_placement(order[::-1], order_flips[::-1])


def place_exact(fingers):
    return cheapest([exact_columns(columns) for columns in pairings(fingers)])
