# ----------------------------------------------------------------------------
# test_corners.py  Bench runs at the project's own corners
# ----------------------------------------------------------------------------

import math
import os
from pathlib import Path

import pytest

from skcellsynth.corners import (BenchError, Corner, Row, compare, deck, figures, inside, instances, judge,
                                 measures, read_config, read_corners, read_values, run, window, write_values)

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_project_configuration():
    config = read_config("signoff/skcell7t.toml", ROOT)
    assert [corner.name for corner in config.corners] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert {"schmitt_dc", "c2_margin"} <= set(config.benches)
    rows = {row.name: row for row in config.rows}
    assert rows["schmitt_hysteresis"].min == 0.477
    assert rows["c2_flip_rise"].max == 450
    assert "skcell7t_schmitt_inv" in config.cells
    assert [corner.process for corner in read_corners(ROOT / "benches/corners.toml")] == ["sf", "fs"]


def test_include_adds_to_the_file(tmp_path):
    write(tmp_path / "limits.toml", '[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'
                                    '[[spec]]\nname = "r1"\nfigure = "b.x"\nmin = 1\n')
    write(tmp_path / "top.toml", 'include = "limits.toml"\n[library]\ncells = ["c"]\n'
                                 '[[bench]]\nname = "b"\ndeck = "b.sp"\n'
                                 '[[spec]]\nname = "r2"\nfigure = "b.y"\nmax = 2\ncorners = ["a"]\n')
    config = read_config("top.toml", tmp_path)
    assert [row.name for row in config.rows] == ["r1", "r2"]
    assert config.rows[1].corners == ("a",)
    assert config.benches["b"] == tmp_path / "b.sp"


@pytest.mark.parametrize("text", ["[[spec]\n", '[[spec]]\nname = "r"\nfigure = "b.x"\n',
                                  '[[bench]]\nname = "b"\n',
                                  '[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 1.8\ntemp = 25\n',
                                  '[[corner]]\nname = "x"\nprocess = "tt"\ntemp = 25\n'])
def test_garbled_configuration_fails(tmp_path, text):
    write(tmp_path / "top.toml", text)
    with pytest.raises(BenchError):
        read_config("top.toml", tmp_path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(BenchError):
        read_config("none.toml", tmp_path)
    with pytest.raises(BenchError):
        read_corners(tmp_path / "none.toml")


def test_corner_file_without_corners_fails(tmp_path):
    with pytest.raises(BenchError):
        read_corners(write(tmp_path / "corners.toml", "# none\n"))


# ----------------------------------------------------------------------------
# Decks and logs
# ----------------------------------------------------------------------------

BENCH = """* bench  title
X1 a b c cell_a
Xload b 0 cap_cell m=2
.meas tran rise_ps param='1'
.MEASURE dc upper_v find v(a) when v(b)=0.9
.end
"""


def test_measures_and_instances():
    assert measures(BENCH) == ["rise_ps", "upper_v"]
    assert instances(BENCH, ["cell_a", "cap_cell", "other"]) == {"cell_a", "cap_cell"}
    with pytest.raises(BenchError):
        measures("* title\n.end\n")


def test_deck_keeps_the_title_first():
    text = deck(BENCH, TT, ["/x/cell_a.spice"], "/pdk")
    lines = text.splitlines()
    assert lines[0] == "* bench  title"
    assert lines[1] == ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
    assert ".temp 25" in lines and ".param vdd=1.8" in lines and ".include /x/cell_a.spice" in lines
    assert lines.index(".include /x/cell_a.spice") < lines.index("X1 a b c cell_a")
    with pytest.raises(BenchError):
        deck("X1 a b c cell_a\n.end\n", TT, [], "/pdk")


def test_figures_take_the_printed_values():
    log = "rise_ps             =  1.877150e+02\nTotal time (seconds) = 1\nupper_v = 1.2468\n"
    assert figures(log, ["rise_ps", "upper_v"]) == {"rise_ps": 187.715, "upper_v": 1.2468}


@pytest.mark.parametrize("log", ["upper_v = 1.0\n", "rise_ps = failed\nupper_v = 1.0\n",
                                 "rise_ps = 1.0e\nupper_v = 1.0\n", "rise_ps = nan\nupper_v = 1.0\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(BenchError):
        figures(log, ["rise_ps", "upper_v"])


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def test_rows_just_past_each_limit():
    low = Row("low", "b.x", min=0.477)
    high = Row("high", "b.y", max=450)
    values = {("b.x", "tt"): 0.477, ("b.x", "ss"): 0.4769, ("b.y", "tt"): 450, ("b.y", "ss"): 450.01}
    results = {(row.name, corner): passed for row, corner, _, passed in judge([low, high], values)}
    assert results == {("low", "ss"): False, ("low", "tt"): True, ("high", "ss"): False, ("high", "tt"): True}


def test_row_without_a_figure_fails():
    [(row, corner, value, passed)] = judge([Row("r", "b.z", min=0)], {("b.x", "tt"): 1.0})
    assert (corner, value, passed) == (None, None, False)


def test_row_limited_to_its_corners():
    values = {("b.x", "tt"): 1.0, ("b.x", "ss"): -1.0}
    [(_, corner, _, passed)] = judge([Row("r", "b.x", min=0, corners=("tt",))], values)
    assert (corner, passed) == ("tt", True)


def signoff_csv(tmp_path, records):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},ps,extracted" for row, where, value in records]
    return write(tmp_path / "values.csv", "\n".join(lines) + "\n")


def test_compare_within_and_just_past_one_percent(tmp_path):
    rows = [Row("flip", "b.x", max=450)]
    values = {("b.x", "tt"): 101.0, ("b.x", "ss"): 202.1}
    path = signoff_csv(tmp_path, [("flip", "tt", 100.0), ("flip", "ss", 200.0)])
    assert compare(rows, values, path) == [("flip", "ss", 202.1, 200.0)]


def test_compare_catches_a_swapped_edge(tmp_path):
    rows = [Row("rise", "b.rise", max=450), Row("fall", "b.fall", max=450)]
    values = {("b.rise", "tt"): 138.6, ("b.fall", "tt"): 187.7}
    path = signoff_csv(tmp_path, [("rise", "tt", 187.7), ("fall", "tt", 138.6)])
    assert len(compare(rows, values, path)) == 2


def test_compare_missing_own_figure_is_a_difference(tmp_path):
    rows = [Row("flip", "b.x", max=450), Row("other", "b.y", max=1)]
    path = signoff_csv(tmp_path, [("flip", "tt", 100.0), ("other", "tt", 1.0)])
    assert compare(rows, {("b.y", "tt"): 1.0}, path) == [("flip", "tt", None, 100.0)]


@pytest.mark.parametrize("text", ["", "row,where\nflip,tt\n", "row,where,value\nflip,tt,fast\n",
                                  "row,where,value\nunknown,tt,1\n"])
def test_compare_garbled_or_empty_file_fails(tmp_path, text):
    path = write(tmp_path / "values.csv", text)
    with pytest.raises(BenchError):
        compare([Row("flip", "b.x", max=450)], {("b.x", "tt"): 1.0}, path)


def test_compare_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        compare([Row("flip", "b.x", max=450)], {("b.x", "tt"): 1.0}, tmp_path / "none.csv")


# ----------------------------------------------------------------------------
# Window of a lower limit
# ----------------------------------------------------------------------------

def test_window_at_the_corner_of_least_design_value():
    design = {"tt": 0.618, "ss": 0.506, "sf": 0.688}
    fault = {"tt": 0.536, "ss": 0.448, "sf": 0.601}
    found = window(design, fault)
    assert found["corner"] == "ss"
    assert (found["low"], found["high"]) == (0.448, 0.506)
    assert math.isclose(found["middle"], 0.477)


def test_limit_just_inside_and_outside_the_window():
    found = window({"ss": 0.506}, {"ss": 0.448})
    assert inside(found, 0.506) and inside(found, 0.4481)
    assert not inside(found, 0.5061) and not inside(found, 0.448)


def test_window_in_either_order():
    first = window({"a": 0.5, "b": 0.6}, {"a": 0.4, "b": 0.45})
    second = window({"a": 0.6, "b": 0.5}, {"a": 0.45, "b": 0.4})
    assert first["corner"] == "a" and second["corner"] == "b"
    assert first["middle"] == second["middle"] == 0.45


@pytest.mark.parametrize("design, fault", [({"a": 0.5}, {"a": 0.5}), ({"a": 0.5}, {"a": 0.6}),
                                           ({"a": 0.5}, {"b": 0.4}), ({}, {})])
def test_window_refuses_a_fault_that_does_not_lower(design, fault):
    with pytest.raises(BenchError):
        window(design, fault)


def test_values_round_trip_and_garbled_file(tmp_path):
    values = {("b.x", "tt"): 0.617781, ("b.y", "ss"): 293.067}
    write_values(tmp_path / "values.csv", values)
    assert read_values(tmp_path / "values.csv") == values
    with pytest.raises(BenchError):
        read_values(write(tmp_path / "bad.csv", "figure,corner,value\nb.x,tt,high\n"))
    with pytest.raises(BenchError):
        read_values(write(tmp_path / "empty.csv", "figure,corner,value\n"))
    with pytest.raises(BenchError):
        read_values(tmp_path / "none.csv")


# ----------------------------------------------------------------------------
# One run in ngspice, against a hand calculation
# ----------------------------------------------------------------------------

RC_CELL = """* rc_cell
.subckt rc_cell IN OUT
R1 IN OUT 10k
C1 OUT 0 10f
.ends
"""

RC_BENCH = """* rc  50 % delay of an RC cell
VIN in 0 PWL(0 0 1n 0 1.001n {vdd})
X1 in out rc_cell
.tran 1p 3n
.meas tran delay trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran delay_ps param='delay * 1e12'
.end
"""


def test_run_matches_the_rc_delay(tmp_path):
    netlists = tmp_path / "extracted"
    write(netlists / "rc_cell.spice", RC_CELL)
    bench = write(tmp_path / "rc.sp", RC_BENCH)
    found = run("rc", bench, TT, netlists, ["rc_cell"], tmp_path / "run", PDK_ROOT)
    # 10 kohm and 10 fF give 100 ps x ln 2 = 69.3 ps
    assert found["delay_ps"] == pytest.approx(69.3, abs=1.0)
    assert (tmp_path / "run" / "run.sp").read_text().startswith("* rc  50 % delay")


def test_run_without_the_netlist_fails(tmp_path):
    bench = write(tmp_path / "rc.sp", RC_BENCH)
    with pytest.raises(BenchError):
        run("rc", bench, TT, tmp_path / "none", ["rc_cell"], tmp_path / "run", PDK_ROOT)
    with pytest.raises(BenchError):
        run("rc", bench, TT, tmp_path / "none", ["other"], tmp_path / "run", PDK_ROOT)


def test_run_with_a_failed_measure_fails(tmp_path):
    netlists = tmp_path / "extracted"
    write(netlists / "rc_cell.spice", RC_CELL)
    bench = write(tmp_path / "rc.sp", RC_BENCH.replace("rise=1 targ v(out)", "rise=3 targ v(out)"))
    with pytest.raises(BenchError):
        run("rc", bench, TT, netlists, ["rc_cell"], tmp_path / "run", PDK_ROOT)
