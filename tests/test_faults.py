# ----------------------------------------------------------------------------
# test_faults.py  Builds of the copies that sign-off's faults plant
# ----------------------------------------------------------------------------
"""Sign-off counts a fault only when the item it targets fails, and a
crash is no catch, so each patched copy must build."""

import json
import os
import re
import subprocess
import sys

import klayout.db as kdb

from patched import ROOT, project_copy

FAULTS = ROOT / "tests" / "faults"
LI1_LABEL = (67, 5)


def build(copy, cdl, out):
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    result = subprocess.run([sys.executable, "-m", "skcellsynth", "build", str(cdl), "--core", "--out", str(out)],
                            cwd=copy, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def lef_pins(text):
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", text, re.M | re.S):
        pins[name] = [tuple(map(float, rect.split())) for rect in re.findall(r"RECT ([\d. ]+) ;", body)]
    return pins


def li1_labels(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    layer = layout.layer(*LI1_LABEL)
    labels = {}
    for shape in layout.top_cell().shapes(layer).each():
        if shape.is_text():
            labels[shape.text_string] = (shape.text_pos.x * layout.dbu, shape.text_pos.y * layout.dbu)
    return labels


def inside(point, rects):
    x, y = point
    return any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in rects)


def test_latn_with_d_and_gate_n_swapped_builds(tmp_path):
    copy = project_copy(tmp_path, FAULTS / "latn_d_gate_n_swapped.patch", ("src", "tests/cases/skcell7t_latn.cdl"))
    report = build(copy, "tests/cases/skcell7t_latn.cdl", tmp_path / "out")
    # the committed view is the clean cell, whose pins follow the nets
    pins = lef_pins((ROOT / "lef" / "skcell7t_latn.lef").read_text())
    labels = li1_labels(tmp_path / "out" / "gds" / "skcell7t_latn.gds")
    size = re.search(r"SIZE ([\d.]+) BY", (ROOT / "lef" / "skcell7t_latn.lef").read_text())
    assert report["sites"] == round(float(size.group(1)) / 0.46)
    assert inside(labels["D"], pins["GATE_N"]) and not inside(labels["D"], pins["D"])
    assert inside(labels["GATE_N"], pins["D"]) and not inside(labels["GATE_N"], pins["GATE_N"])
    assert inside(labels["Q_N"], pins["Q_N"])


def test_schmitt_with_half_feedback_builds(tmp_path):
    cdl = "tests/cases/skcell7t_schmitt_inv.cdl"
    copy = project_copy(tmp_path, FAULTS / "schmitt_feedback_half_w.patch", ("src", cdl))
    assert "MNF W Y VPWR VNB sky130_fd_pr__nfet_01v8 W=0.42" in (copy / cdl).read_text()
    report = build(copy, cdl, tmp_path / "out")
    assert report["devices"] == 6 and report["fingers"] == 6


def diffusion_boxes(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    region = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(65, 20)))
    return [(box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
            for box in (polygon.bbox() for polygon in region.each())]


def test_inv_x4_with_folding_skipped_builds(tmp_path):
    copy = project_copy(tmp_path, FAULTS / "fold_skipped.patch")
    report = build(copy, ROOT / "tests" / "cases" / "skcell7t_inv_x4.cdl", tmp_path / "out")
    assert (report["devices"], report["fingers"]) == (2, 2)

    # one n diffusion 2.04 um tall from the n strip's foot, past the p strip
    # that starts at 1.34 um
    tops = sorted(round(top, 3) for _, bottom, _, top in diffusion_boxes(tmp_path / "out" / "gds" / "skcell7t_inv_x4.gds")
                  if round(bottom, 3) == 0.235)
    assert tops == [2.275]
