# ----------------------------------------------------------------------------
# lef.py  LEF abstract of a drawn cell
# ----------------------------------------------------------------------------

from . import template as tp

CLASSES = {"core": "CORE", "welltap": "CORE WELLTAP", "spacer": "CORE SPACER"}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def _um(value):
    return f"{value / 1000:.3f}"


def _rect(rect):
    return "RECT " + " ".join(_um(v) for v in rect) + " ;"


def _layer_block(lines, layer, rects, indent):
    if not rects:
        return
    lines.append(f"{indent}LAYER {layer} ;")
    for rect in sorted(set(rects)):
        lines.append(f"{indent}  {_rect(rect)}")


def write_lef(drawing):
    """Signal pins are the li1 and met1 of their net; supply pins carry the
    rails and their li1. The li1 and met1 of internal nets and the supplies'
    met1 off the rails go under OBS."""
    width = drawing.width
    by_net = {}
    for layer, rect, net in drawing.shapes:
        if layer in ("li1", "met1") and net is not None:
            by_net.setdefault(net, {}).setdefault(layer, []).append(rect)

    header = [
        "# ----------------------------------------------------------------------------",
        f"# {drawing.name}.lef  Abstract written by skcellsynth from the drawn cell",
        "# ----------------------------------------------------------------------------",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {drawing.name}",
        f"  CLASS {CLASSES[drawing.kind]} ;",
        f"  FOREIGN {drawing.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(width)} BY {_um(tp.HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {tp.SITE_NAME} ;",
    ]

    obstruction = {"li1": [], "met1": []}
    rail_half = tp.MET1_RAIL_WIDTH // 2
    rails = {"VGND": (0, -rail_half, width, rail_half),
             "VPWR": (0, tp.HEIGHT - rail_half, width, tp.HEIGHT + rail_half)}

    blocks = {}

    # signal pins
    for port in sorted(drawing.pins):
        metal = by_net.get(port, {})
        lines = blocks.setdefault(port, [])
        lines += [f"  PIN {port}",
                  f"    DIRECTION {DIRECTIONS[drawing.pins[port]]} ;",
                  "    USE SIGNAL ;",
                  "    PORT"]
        # the port's own met1 is part of its pin, so the block router may
        # land on it where it covers a pin crossing
        _layer_block(lines, "li1", metal.get("li1", []), "      ")
        _layer_block(lines, "met1", metal.get("met1", []), "      ")
        lines += ["    END", f"  END {port}"]

    # supplies
    for net, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        metal = by_net.get(net, {})
        lines = blocks.setdefault(net, [])
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT"]
        _layer_block(lines, "met1", [rails[net]], "      ")
        _layer_block(lines, "li1", metal.get("li1", []), "      ")
        lines += ["    END", f"  END {net}"]
        obstruction["met1"] += [r for r in metal.get("met1", []) if r != rails[net]]
    if drawing.kind != "welltap":
        body = {"VNB": ("GROUND", "pwell", (0, -rail_half // 2, width, rail_half // 2)),
                "VPB": ("POWER", "nwell", (-tp.NWELL_SIDE, tp.NWELL_BOTTOM, width + tp.NWELL_SIDE, tp.NWELL_TOP))}
        for net, (use, layer, rect) in body.items():
            lines = blocks.setdefault(net, [])
            lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
            _layer_block(lines, layer, [rect], "      ")
            lines += ["    END", f"  END {net}"]

    lines = header
    order = [port for port in drawing.ports if port in blocks]
    order += sorted(set(blocks) - set(order))
    for port in order:
        lines += blocks[port]

    # internal nets
    for net, metal in sorted(by_net.items()):
        if net in drawing.pins or net in rails:
            continue
        obstruction["li1"] += metal.get("li1", [])
        obstruction["met1"] += metal.get("met1", [])
    if obstruction["li1"] or obstruction["met1"]:
        lines.append("  OBS")
        _layer_block(lines, "li1", obstruction["li1"], "    ")
        _layer_block(lines, "met1", obstruction["met1"], "    ")
        lines.append("  END")
    lines += [f"END {drawing.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
