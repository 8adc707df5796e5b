# ----------------------------------------------------------------------------
# draw.py  Cell geometry and GDS output through gdsfactory
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import gdsfactory as gf
import klayout.db as kdb

from . import template as tp
from .pdk import PDK
from .route import MCON_HALF, second_licon

# gdsfactory would otherwise look for a PDK module named by $PDK
PDK.activate()

LI1_WIRE = PDK.get_cross_section("li1")
MET1_WIRE = PDK.get_cross_section("met1")


class GridError(Exception):
    pass


@dataclass
class Drawing:
    name: str
    width: int
    shapes: list = field(default_factory=list)      # (layer, rect, net or None)
    labels: list = field(default_factory=list)      # (layer, pin layer, text, rect)
    pins: dict = field(default_factory=dict)        # port -> direction
    ports: list = field(default_factory=list)       # in the schematic's order
    kind: str = "core"                              # core, welltap or spacer
    report: dict = field(default_factory=dict)

    def add(self, layer, rect, net=None):
        self.shapes.append((layer, tuple(int(v) for v in rect), net))


# ----------------------------------------------------------------------------
# Shared row furniture
# ----------------------------------------------------------------------------

def _rails(drawing):
    width = drawing.width
    half = tp.MET1_RAIL_WIDTH // 2
    li = tp.LI_RAIL_WIDTH // 2
    for net, y in (("VGND", 0), ("VPWR", tp.HEIGHT)):
        drawing.add("met1", (0, y - half, width, y + half), net)
        drawing.add("li1", (0, y - li, width, y + li), net)
        for site in range(width // tp.SITE_WIDTH):
            x = tp.PIN_X0 + site * tp.SITE_WIDTH
            drawing.add("mcon", (x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF), net)
        drawing.labels.append(("met1_label", "met1_pin", net, (0, y - half, width, y + half)))


def _frame_layers(drawing, wells=True):
    width = drawing.width
    if wells:
        drawing.add("nwell", (-tp.NWELL_SIDE, tp.NWELL_BOTTOM, width + tp.NWELL_SIDE, tp.NWELL_TOP))
    drawing.add("areaid_sc", (0, 0, width, tp.HEIGHT))
    drawing.add("prboundary", (0, 0, width, tp.HEIGHT))


def _logic_implants(drawing):
    width = drawing.width
    drawing.add("nsdm", (0, -tp.IMPLANT_OVERHANG, width, tp.NSDM_TOP))
    drawing.add("psdm", (0, tp.IMPLANT_EDGE, width, tp.HEIGHT + tp.IMPLANT_OVERHANG))


def _body_labels(drawing):
    x = tp.PIN_X0
    drawing.labels.append(("nwell_label", "nwell_pin", "VPB",
                           (x - MCON_HALF, tp.HEIGHT - MCON_HALF - 170, x + MCON_HALF, tp.HEIGHT - 170 + MCON_HALF)))
    drawing.labels.append(("pwell_label", "pwell_pin", "VNB",
                           (x - MCON_HALF, -55, x + MCON_HALF, 55)))


# ----------------------------------------------------------------------------
# Logic cells
# ----------------------------------------------------------------------------

def logic_cell(frame, routed, directions):
    drawing = Drawing(name=frame.name, width=frame.width)
    width = frame.width

    # wells and implants
    _frame_layers(drawing)
    _logic_implants(drawing)

    # diffusion and poly
    for rect in frame.diffusion:
        drawing.add("diff", (rect.x0, rect.y0, rect.x1, rect.y1))
    for rect in frame.poly:
        drawing.add("poly", rect)

    # contacts
    licon = tp.CONTACT_HALF
    for contact in frame.contacts:
        y = tp.ROW_N if contact.row == "n" else tp.ROW_P
        drawing.add("licon1", (contact.x - licon, y - licon, contact.x + licon, y + licon), contact.net)
        if contact.row == "p" and second_licon(frame, contact.x):
            y = tp.ROW_P_SECOND
            drawing.add("licon1", (contact.x - licon, y - licon, contact.x + licon, y + licon), contact.net)
    for pad in frame.pads:
        drawing.add("licon1", (pad.x - licon, tp.PCON_BOTTOM, pad.x + licon, tp.PCON_TOP), pad.net)
    if frame.pads:
        drawing.add("npc", (0, tp.NPC_BOTTOM, width, tp.NPC_TOP))

    # routed metal, rails included
    for net, shapes in routed.shapes.items():
        for layer, rect in shapes:
            drawing.add(layer, rect, net)
    half = tp.MET1_RAIL_WIDTH // 2
    for net, y in (("VGND", 0), ("VPWR", tp.HEIGHT)):
        drawing.labels.append(("met1_label", "met1_pin", net, (0, y - half, width, y + half)))

    # signal pins on their li1 crossings
    for port, (x, y) in sorted(routed.pins.items()):
        drawing.labels.append(("li1_label", "li1_pin", port, (x - 85, y - 85, x + 85, y + 85)))
        drawing.pins[port] = directions.get(port, "inout")
    _body_labels(drawing)
    drawing.report = {"met1_nets": dict(routed.met1_nets)}
    return drawing


# ----------------------------------------------------------------------------
# Tap and filler cells
# ----------------------------------------------------------------------------

def tap_cell(name):
    drawing = Drawing(name=name, width=tp.TAP_SITES * tp.SITE_WIDTH, kind="welltap")
    width = drawing.width
    x0, x1 = tp.TAP_SIDE, width - tp.TAP_SIDE
    _frame_layers(drawing)
    _rails(drawing)

    # implant bands at both rails, as in every other cell
    drawing.add("nsdm", (0, -tp.IMPLANT_OVERHANG, width, tp.IMPLANT_OVERHANG))
    drawing.add("psdm", (0, tp.TAP_NSDM_TOP, width, tp.HEIGHT + tp.IMPLANT_OVERHANG))

    # p tap to VGND
    drawing.add("psdm", (0, tp.IMPLANT_OVERHANG, width, tp.TAP_PSDM_TOP))
    drawing.add("tap", (x0, tp.PTAP_BOTTOM, x1, tp.PTAP_TOP))
    centre = (tp.PTAP_BOTTOM + tp.PTAP_TOP) // 2 // 5 * 5
    for x in _tap_licons(width):
        drawing.add("licon1", (x - 85, centre - 85, x + 85, centre + 85), "VGND")
        drawing.add("li1", (x - 85, 0, x + 85, centre + 85 + 80), "VGND")

    # n tap to VPWR
    drawing.add("nsdm", (0, tp.TAP_NSDM_BOTTOM, width, tp.TAP_NSDM_TOP))
    drawing.add("tap", (x0, tp.NTAP_BOTTOM, x1, tp.NTAP_TOP))
    centre = (tp.NTAP_BOTTOM + tp.NTAP_TOP) // 2 // 5 * 5
    for x in _tap_licons(width):
        drawing.add("licon1", (x - 85, centre - 85, x + 85, centre + 85), "VPWR")
        drawing.add("li1", (x - 85, centre - 85 - 80, x + 85, tp.HEIGHT), "VPWR")
    return drawing


def _tap_licons(width):
    """One licon in the middle keeps licon.7's 0.12 um in x."""
    return [width // 2]


def fill_cell(name, sites):
    drawing = Drawing(name=name, width=sites * tp.SITE_WIDTH, kind="spacer")
    _frame_layers(drawing)
    _logic_implants(drawing)
    _rails(drawing)
    _body_labels(drawing)
    return drawing


# ----------------------------------------------------------------------------
# Manufacturing grid
# ----------------------------------------------------------------------------

def check_grid(drawing):
    """Refuses a drawing with any vertex off the grid, pin shapes included."""
    rects = [(layer, rect) for layer, rect, _ in drawing.shapes]
    rects += [(pin_layer, rect) for _, pin_layer, _, rect in drawing.labels]
    for layer, (x0, y0, x1, y1) in rects:
        for x, y in ((x0, y0), (x1, y0), (x1, y1), (x0, y1)):
            if x % tp.GRID or y % tp.GRID:
                raise GridError(f"{drawing.name}: {layer} vertex at ({tp.um(x)}, {tp.um(y)}) um "
                                f"is off the {tp.GRID} nm grid")


def check_licons(drawing):
    """Refuses a licon that does not lie wholly on diffusion, tap or poly.
    The kit's decks have no rule for a licon over nothing, so a fault of
    the contact code would pass sign-off; this check is the synthesiser's
    own."""
    base = kdb.Region()
    for layer, rect, _ in drawing.shapes:
        if layer in ("diff", "tap", "poly"):
            base.insert(kdb.Box(*rect))
    base.merge()
    for layer, (x0, y0, x1, y1), net in drawing.shapes:
        if layer == "licon1" and not (kdb.Region(kdb.Box(x0, y0, x1, y1)) - base).is_empty():
            owner = f" of net {net}" if net else ""
            raise GridError(f"{drawing.name}: licon{owner} at ({tp.um(x0)}, {tp.um(y0)}) to "
                            f"({tp.um(x1)}, {tp.um(y1)}) um lies off diffusion, tap and poly")


# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

def to_component(drawing):
    component = gf.Component(drawing.name)
    nm = 0.001
    for layer, rect, _ in drawing.shapes:
        if not _wire(component, layer, rect):
            x0, y0, x1, y1 = rect
            component.add_polygon([(x0 * nm, y0 * nm), (x1 * nm, y0 * nm), (x1 * nm, y1 * nm), (x0 * nm, y1 * nm)],
                                  layer=layer)
    for label_layer, pin_layer, text, rect in drawing.labels:
        x0, y0, x1, y1 = rect
        component.add_polygon([(x0 * nm, y0 * nm), (x1 * nm, y0 * nm), (x1 * nm, y1 * nm), (x0 * nm, y1 * nm)],
                              layer=pin_layer)
        component.add_label(text, position=((x0 + x1) / 2 * nm, (y0 + y1) / 2 * nm), layer=label_layer)
    return component


def _wire(component, layer, rect):
    """Draw a rectangle of exactly wire width as an extruded path."""
    section = {"li1": LI1_WIRE, "met1": MET1_WIRE}.get(layer)
    if section is None:
        return False
    x0, y0, x1, y1 = rect
    width = round(section.width * 1000)
    if y1 - y0 == width and x1 - x0 > width:
        key, origin = (layer, "x", x1 - x0), (x0, (y0 + y1) // 2)
    elif x1 - x0 == width and y1 - y0 > width:
        key, origin = (layer, "y", y1 - y0), ((x0 + x1) // 2, y0)
    else:
        return False
    for layer_index, points in _straight(section, key):
        component.add_polygon([((px + origin[0]) / 1000, (py + origin[1]) / 1000) for px, py in points],
                              layer=layer_index)
    return True


_STRAIGHTS = {}


def _straight(section, key):
    """Polygons of one straight wire from the origin, extruded once per
    length and direction and then reused."""
    if key not in _STRAIGHTS:
        _, direction, length = key
        end = (length / 1000, 0) if direction == "x" else (0, length / 1000)
        wire = gf.path.extrude(gf.Path([(0, 0), end]), cross_section=section)
        polygons = []
        for layer_index, shapes in wire.get_polygons().items():
            for polygon in shapes:
                polygons.append((layer_index, [(point.x, point.y) for point in polygon.each_point_hull()]))
        wire.delete()
        _STRAIGHTS[key] = polygons
    return _STRAIGHTS[key]


def write_gds(drawing, path):
    """Timestamps are left out so that two builds give the same bytes."""
    component = to_component(drawing)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.gds2_write_cell_properties = False
    options.gds2_write_file_properties = False
    try:
        component.write_gds(path, save_options=options, with_metadata=False)
    finally:
        # gdsfactory keeps every cell by name, so a second build of the same
        # cell in one process would be refused
        component.delete()
    return path
