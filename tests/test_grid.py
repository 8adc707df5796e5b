# ----------------------------------------------------------------------------
# test_grid.py  Drawn vertices on the 5 nm manufacturing grid
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from skcellsynth import build as build_module
from skcellsynth import template as tp
from skcellsynth.build import build, synthesise_netlist
from skcellsynth.cdl import read_cdl
from skcellsynth.draw import Drawing, GridError, check_grid, write_gds
from skcellsynth.model import Device, Netlist, NetlistError

CASES = Path(__file__).parent / "cases" / "grid"
PROBES = ["c2mos_inv", "one_nfet"]


def gds_vertices(path):
    """(layer, x, y) of every polygon and box vertex in the file, in nm."""
    layout = kdb.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    found = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    continue
                assert shape.is_box() or shape.is_polygon() or shape.is_path(), shape
                for point in shape.polygon.each_point_hull():
                    found.append((f"{info.layer}/{info.datatype}", point.x, point.y))
    return found


def small_drawing():
    drawing = Drawing(name="grid_probe", width=tp.SITE_WIDTH)
    drawing.add("li1", (0, 0, 170, 340), "A")
    drawing.add("met1", (0, 0, 140, 500), "A")
    drawing.labels.append(("li1_label", "li1_pin", "A", (0, 0, 170, 170)))
    return drawing


def named_point(error):
    """Layer and point in nm named by a GridError."""
    match = re.search(r"(\w+) vertex at \((\S+), (\S+)\) um", str(error.value))
    assert match, str(error.value)
    return match.group(1), round(float(match.group(2)) * 1000), round(float(match.group(3)) * 1000)


def corners(rect):
    x0, y0, x1, y1 = rect
    return {(x0, y0), (x1, y0), (x1, y1), (x0, y1)}


# ----------------------------------------------------------------------------
# Probe cells
# ----------------------------------------------------------------------------

# one_nfet has an input and an output that reaches VGND only, so the
# reader refuses it. Its devices go to the later stages directly, because
# a column with an nfet alone occurs in legal cells too.
ONE_NFET = Netlist(name="one_nfet", ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                   devices=[Device(name="MN0", kind="n", drain="Y", gate="A", source="VGND", body="VNB",
                                   w=510, l=150)],
                   directions={"A": "input", "Y": "output", "VGND": "inout", "VNB": "inout",
                               "VPB": "inout", "VPWR": "inout"})


@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    out = tmp_path_factory.mktemp("grid")
    build(CASES / "c2mos_inv.cdl", out)
    drawing, _ = synthesise_netlist(ONE_NFET)
    check_grid(drawing)
    write_gds(drawing, out / "gds" / "one_nfet.gds")
    return out


def test_one_nfet_refused_by_the_reader():
    with pytest.raises(NetlistError) as error:
        read_cdl(CASES / "one_nfet.cdl")
    assert "output port Y has a channel path to VGND but none to VPWR" in str(error.value)


def test_one_nfet_devices_match_its_netlist_file():
    text = (CASES / "one_nfet.cdl").read_text()
    assert ".SUBCKT one_nfet " + " ".join(ONE_NFET.ports) in text
    assert "MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.51 L=0.15" in text


@pytest.mark.parametrize("cell", PROBES)
def test_probe_cell_vertices_on_grid(probes, cell):
    vertices = gds_vertices(probes / "gds" / f"{cell}.gds")
    assert len(vertices) > 100
    off = [(layer, x, y) for layer, x, y in vertices if x % tp.GRID or y % tp.GRID]
    assert off == []


# ----------------------------------------------------------------------------
# Guard
# ----------------------------------------------------------------------------

def test_guard_passes_a_drawing_on_grid():
    check_grid(small_drawing())


@pytest.mark.parametrize("side", range(4))
def test_guard_refuses_one_vertex_1nm_off(side):
    drawing = small_drawing()
    rect = [0, 0, 140, 500]
    rect[side] += 1
    drawing.shapes[1] = ("met1", tuple(rect), "A")
    with pytest.raises(GridError) as error:
        check_grid(drawing)
    assert "grid_probe" in str(error.value)
    layer, x, y = named_point(error)
    assert layer == "met1"
    assert (x, y) in corners(rect)
    assert x % tp.GRID or y % tp.GRID


def test_guard_refuses_an_off_grid_pin_shape():
    drawing = small_drawing()
    drawing.labels[0] = ("li1_label", "li1_pin", "A", (0, 0, 170, 171))
    with pytest.raises(GridError) as error:
        check_grid(drawing)
    layer, x, y = named_point(error)
    assert layer == "li1_pin"
    assert y == 171 and x in (0, 170)


def test_build_refuses_an_off_grid_drawing_and_writes_nothing(tmp_path, monkeypatch):
    drawing = small_drawing()
    drawing.add("li1", (990, 515, 1065, 748), "A")
    monkeypatch.setattr(build_module, "synthesise", lambda path, core=False, cell=None, netlist=None: (drawing, {"cell": drawing.name}))
    out = tmp_path / "out"
    with pytest.raises(GridError) as error:
        build(CASES / "one_nfet.cdl", out)
    assert named_point(error) in {("li1", 990, 748), ("li1", 1065, 748)}
    assert not out.exists()
