# ----------------------------------------------------------------------------
# taps.py  OpenROAD tap pattern and worst diffusion-to-tap distance
# ----------------------------------------------------------------------------
"""Lengths in nanometres. Tap x positions are the left edges of the tap
cells, measured from the start of the row, and rows are counted from the
bottom of the core (row 0 is unflipped, VGND at its bottom edge)."""

import math

import numpy

from .template import HEIGHT, SITE_WIDTH

# Sampling step along a row for the worst distance
SAMPLE_STEP = 10


def _whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, got {value}")
    return value


def row_width(core_width: int, site_width: int = SITE_WIDTH) -> int:
    """Width of the rows that initialize_floorplan builds in a core this wide."""
    _whole(core_width, "core_width", 1)
    _whole(site_width, "site_width", 1)
    width = core_width // site_width * site_width
    if width == 0:
        raise ValueError(f"a core {core_width} nm wide holds no {site_width} nm site")
    return width


# ----------------------------------------------------------------------------
# Tap pattern
# ----------------------------------------------------------------------------

def tap_positions(core_width: int, rows: int, distance: int, tap_width: int,
                  site_width: int = SITE_WIDTH) -> list:
    """Tap x positions of each row as `tapcell -distance` places them
    without endcaps.

    The bottom and top rows get a tap every distance, starting one distance
    in. Inner rows get one every two distances, starting one distance in on
    even rows and two on odd rows. Each position is snapped down to the site
    grid and the next one is counted from the snapped position. A tap that
    does not fit inside the row is dropped, so a core narrower than one
    distance plus a tap width gets no tap at all.
    """
    width = row_width(core_width, site_width)
    _whole(rows, "rows", 1)
    _whole(distance, "distance", site_width)
    _whole(tap_width, "tap_width", 1)

    pattern = []
    for index in range(rows):
        edge = index in (0, rows - 1)
        pitch = distance if edge else 2 * distance
        x = distance if edge or index % 2 == 0 else 2 * distance
        row = []
        while x < width:
            x = x // site_width * site_width
            if x + tap_width <= width:
                row.append(x)
            x += pitch
        pattern.append(row)
    return pattern


# ----------------------------------------------------------------------------
# Worst distance
# ----------------------------------------------------------------------------

def _nearest_gap(xs, lefts, tap_width):
    lefts = numpy.asarray(lefts, dtype=float)[:, None]
    gaps = numpy.maximum(numpy.maximum(lefts - xs, xs - (lefts + tap_width)), 0.0)
    return gaps.min(axis=0)


def _row_worst(row, tap_rows, taps, width, tap_width, row_height):
    """Greatest distance from row `row` to the taps of rows `tap_rows`."""
    xs = numpy.append(numpy.arange(0, width, SAMPLE_STEP, dtype=float), float(width))
    centres, gaps = [], []
    for other in tap_rows:
        if taps[other]:
            centres.append((other + 0.5) * row_height)
            gaps.append(_nearest_gap(xs, taps[other], tap_width) ** 2)
    if not centres:
        return math.inf

    # For one x the lower envelope over y peaks at the row edges or where two
    # tap rows are equally near, so only those y values are tried.
    bottom, top = row * row_height, (row + 1) * row_height
    candidates = [numpy.full_like(xs, bottom), numpy.full_like(xs, top)]
    for first in range(len(centres)):
        for second in range(first + 1, len(centres)):
            span = centres[second] - centres[first]
            y = (gaps[second] - gaps[first] + centres[second] ** 2 - centres[first] ** 2) / (2 * span)
            candidates.append(numpy.clip(y, bottom, top))

    worst = 0.0
    for y in candidates:
        nearest = numpy.min([gap + (y - centre) ** 2 for centre, gap in zip(centres, gaps)], axis=0)
        worst = max(worst, float(nearest.max()))

    # The distance changes by at most one step per step along x, so half a
    # step on top of the sampled peak bounds the true peak from above.
    return math.ceil(math.sqrt(worst) + SAMPLE_STEP / 2)


def row_distances(taps: list, width: int, tap_width: int, row_height: int = HEIGHT) -> list:
    """Worst distance to a tap of the same well for each row, as
    (substrate, nwell) pairs.

    Every point of a row counts as diffusion. Each tap is taken as the
    centre line of its cell, from its left edge to its right edge, which
    stands in for both its ntap and its ptap. The substrate is shared by all
    rows. Rows 2k and 2k + 1 face each other across VPWR and share one nwell,
    and an odd top row has a well of its own. A well without a tap gives
    math.inf.
    """
    if not isinstance(taps, (list, tuple)) or not taps:
        raise ValueError("taps must list at least one row")
    _whole(width, "width", 1)
    _whole(tap_width, "tap_width", 1)
    _whole(row_height, "row_height", 1)
    for index, row in enumerate(taps):
        if not isinstance(row, (list, tuple)):
            raise ValueError(f"row {index} of taps is not a list of positions")
        for x in row:
            _whole(x, f"tap x in row {index}", 0)
            if x + tap_width > width:
                raise ValueError(f"tap at {x} in row {index} runs past the row end {width}")

    every_row = range(len(taps))
    result = []
    for index in every_row:
        pair = [other for other in (index // 2 * 2, index // 2 * 2 + 1) if other < len(taps)]
        result.append((_row_worst(index, every_row, taps, width, tap_width, row_height),
                       _row_worst(index, pair, taps, width, tap_width, row_height)))
    return result


def worst_distance(taps: list, width: int, tap_width: int, row_height: int = HEIGHT):
    """Greatest of row_distances over every row and both wells. The result is
    never below the true distance and at most 6 nm above it."""
    return max(max(pair) for pair in row_distances(taps, width, tap_width, row_height))


def worst_tap_distance(core_width: int, rows: int, distance: int, tap_width: int,
                       row_height: int = HEIGHT, site_width: int = SITE_WIDTH):
    """Worst diffusion-to-tap distance of a core under the tapcell pattern,
    in nm, or math.inf where a well has no tap."""
    taps = tap_positions(core_width, rows, distance, tap_width, site_width)
    return worst_distance(taps, row_width(core_width, site_width), tap_width, row_height)
