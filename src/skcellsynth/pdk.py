# ----------------------------------------------------------------------------
# pdk.py  gdsfactory PDK with the project's layers and wires
# ----------------------------------------------------------------------------

import gdsfactory as gf

from .layers import LAYERS
from .rules import value as rv

LAYER = gf.LayerEnum("LAYER", {"layout": gf.constant(gf.kcl.layout), **LAYERS})


# ----------------------------------------------------------------------------
# Cross-sections
# ----------------------------------------------------------------------------

def li1_wire(width=rv("li_width") / 1000):
    return gf.cross_section.cross_section(width=width, layer="li1", port_names=("in", "out"),
                                          port_types=("electrical", "electrical"))


def met1_wire(width=rv("met1_width") / 1000):
    return gf.cross_section.cross_section(width=width, layer="met1", port_names=("in", "out"),
                                          port_types=("electrical", "electrical"))


PDK = gf.Pdk(name="skcell7t", layers=LAYER, cross_sections={"li1": li1_wire, "met1": met1_wire})
