# ----------------------------------------------------------------------------
# test_lef.py  Pins and obstructions of the written abstract
# ----------------------------------------------------------------------------

import re

from skcellsynth import template as tp
from skcellsynth.draw import Drawing
from skcellsynth.lef import write_lef

PORT_MET1 = (400, 780, 1400, 920)
INNER_MET1 = (400, 1460, 1400, 1600)
INNER_LI1 = (1800, 765, 1970, 1275)


def drawing():
    cell = Drawing(name="pin_met1", width=6 * tp.SITE_WIDTH)
    cell.add("li1", (400, 765, 570, 935), "A")
    cell.add("met1", PORT_MET1, "A")
    cell.add("li1", (1300, 765, 1470, 935), "Y")
    cell.add("met1", INNER_MET1, "N1")
    cell.add("li1", INNER_LI1, "N1")
    cell.pins = {"A": "input", "Y": "output"}
    cell.ports = ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    return cell


def block(text, name):
    match = re.search(rf"^  PIN {name}\n(.*?)^  END {name}", text, re.M | re.S)
    assert match, name
    return match.group(1)


def obstructions(text):
    match = re.search(r"^  OBS\n(.*?)^  END\n", text, re.M | re.S)
    return match.group(1) if match else ""


def rect(values):
    return "RECT " + " ".join(f"{value / 1000:.3f}" for value in values) + " ;"


def test_port_met1_is_in_its_pin_and_not_in_obs():
    text = write_lef(drawing())
    pin = block(text, "A")
    assert "LAYER met1 ;" in pin
    assert rect(PORT_MET1) in pin
    assert rect(PORT_MET1) not in obstructions(text)


def test_inner_net_metal_is_obs():
    text = write_lef(drawing())
    obs = obstructions(text)
    assert rect(INNER_MET1) in obs and rect(INNER_LI1) in obs
    for port in ("A", "Y"):
        assert rect(INNER_MET1) not in block(text, port)


def test_port_without_met1_has_li1_only():
    pin = block(write_lef(drawing()), "Y")
    assert "LAYER li1 ;" in pin and "LAYER met1 ;" not in pin
