# ----------------------------------------------------------------------------
# test_refusals.py  Hostile inputs to the command line, and what they leave
# ----------------------------------------------------------------------------

import itertools
import os
from pathlib import Path

import pytest

from skcellsynth import build as build_module
from skcellsynth.__main__ import _build_one, main
from skcellsynth.compact import CompactionError
from skcellsynth.draw import GridError
from skcellsynth.fold import FoldError
from skcellsynth.place import PlaceError
from skcellsynth.route import RouteError

CASES = Path(__file__).parent / "cases"
BAD = CASES / "bad"
INVERTER = CASES / "skcell7t_inv_x1.cdl"
CELL = "skcell7t_inv_x1"
NUMBERS = itertools.count(1)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def inverter(name):
    return (f".SUBCKT {name} A VGND VNB VPB VPWR Y\n"
            f"MN0 Y A VGND VNB {NFET} W=0.51 L=0.15\n"
            f"MP0 Y A VPWR VPB {PFET} W=0.80 L=0.15\n"
            f".ENDS\n")


@pytest.fixture
def fresh(tmp_path):
    """An inverter netlist under a cell name of its own, so that its views
    are told apart from the library's."""
    name = f"refusal_inv_{next(NUMBERS)}"
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(inverter(name))
    return cdl, name


def views(name):
    return [Path("gds"), Path(f"gds/{name}.gds"), Path("lef"), Path(f"lef/{name}.lef")]


def everything(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*"))


def refused(capsys, arguments):
    """Runs the command line, which must fail with one line on stderr and
    nothing on stdout. Returns that line."""
    code = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert "Traceback" not in captured.err
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert lines[0].startswith("skcellsynth: error: ")
    return lines[0][len("skcellsynth: error: "):]


# ----------------------------------------------------------------------------
# Cell name and top subcircuit
# ----------------------------------------------------------------------------

def test_escaped_name_writes_nothing_anywhere(tmp_path, capsys):
    cdl = tmp_path / "escaped_cell.cdl"
    cdl.write_text((BAD / "escaped_cell.cdl").read_text())
    out = tmp_path / "a" / "b" / "out"
    message = refused(capsys, ["build", cdl, "--out", out])
    assert message.startswith(f"{cdl}:5: .SUBCKT ../../escaped_cell: the cell name must be a plain identifier")
    assert everything(tmp_path) == [Path("escaped_cell.cdl")]


def test_name_of_300_characters_writes_nothing(tmp_path, capsys):
    cdl = tmp_path / "long.cdl"
    cdl.write_text("* long name\n" + inverter("n" * 300))
    message = refused(capsys, ["build", cdl, "--out", tmp_path / "out"])
    assert message == (f"{cdl}:2: .SUBCKT {'n' * 16}...: the cell name has 300 characters, "
                       f"more than the 64 allowed")
    assert everything(tmp_path) == [Path("long.cdl")]


def test_name_of_64_characters_is_built(tmp_path, capsys):
    name = "n" * 64
    cdl = tmp_path / "long.cdl"
    cdl.write_text(inverter(name))
    out = tmp_path / "out"
    assert main(["build", str(cdl), "--out", str(out)]) == 0
    assert f'"cell": "{name}"' in capsys.readouterr().out
    assert everything(out) == views(name)


def test_cell_picks_one_of_two_tops(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["build", str(BAD / "two_tops.cdl"), "--cell", "inv_b", "--out", str(out)]) == 0
    capsys.readouterr()
    assert everything(out) == views("inv_b")


def test_cell_that_names_no_subcircuit(tmp_path, capsys):
    cdl = BAD / "two_tops.cdl"
    message = refused(capsys, ["build", cdl, "--cell", "inv_c", "--out", tmp_path / "out"])
    assert message == f"{cdl}: no .SUBCKT inv_c in the file"
    assert everything(tmp_path) == []


def test_cell_that_is_not_an_identifier(tmp_path, capsys):
    cdl = BAD / "escaped_cell.cdl"
    message = refused(capsys, ["build", cdl, "--cell", "../../escaped_cell", "--out", tmp_path / "out"])
    assert message.startswith(f"{cdl}:5: .SUBCKT ../../escaped_cell: the cell name must be a plain identifier")
    assert everything(tmp_path) == []


# ----------------------------------------------------------------------------
# Output folder
# ----------------------------------------------------------------------------
# Every case fails for root too: a path under a regular file, or a regular
# file where a folder must go, cannot be written whatever the permissions.

def test_out_is_a_file(tmp_path, capsys):
    out = tmp_path / "out"
    out.write_text("kept")
    message = refused(capsys, ["build", INVERTER, "--out", out])
    assert message == f"{INVERTER}: {CELL}: cannot write {out} (Not a directory)"
    assert everything(tmp_path) == [Path("out")]
    assert out.read_text() == "kept"


def test_out_under_a_file(tmp_path, capsys):
    (tmp_path / "file").write_text("kept")
    out = tmp_path / "file" / "sub"
    message = refused(capsys, ["build", INVERTER, "--out", out])
    assert message == f"{INVERTER}: {CELL}: cannot write {out} (Not a directory)"
    assert everything(tmp_path) == [Path("file")]


def test_out_made_with_its_parents(tmp_path, capsys, fresh):
    cdl, name = fresh
    out = tmp_path / "a" / "b" / "out"
    assert main(["build", str(cdl), "--out", str(out)]) == 0
    capsys.readouterr()
    assert everything(out) == views(name)


def test_lef_folder_is_a_file(tmp_path, capsys, fresh):
    cdl, name = fresh
    out = tmp_path / "out"
    out.mkdir()
    (out / "lef").write_text("kept")
    message = refused(capsys, ["build", cdl, "--out", out])
    assert message == f"{cdl}: {name}: cannot write {out / 'lef'} (Not a directory)"
    assert everything(out) == [Path("lef")]


def test_lef_view_is_a_folder(tmp_path, capsys, fresh):
    # the GDS is moved first and must go again when the LEF cannot follow
    cdl, name = fresh
    out = tmp_path / "out"
    (out / "lef" / f"{name}.lef").mkdir(parents=True)
    (out / "lef" / f"{name}.lef" / "kept").write_text("kept")
    message = refused(capsys, ["build", cdl, "--out", out])
    assert message == f"{cdl}: {name}: cannot write {out / 'lef' / f'{name}.lef'} (Is a directory)"
    assert everything(out) == [Path("lef"), Path(f"lef/{name}.lef"), Path(f"lef/{name}.lef/kept")]


def test_views_replace_old_ones(tmp_path, capsys, fresh):
    cdl, name = fresh
    out = tmp_path / "out"
    for view in (f"gds/{name}.gds", f"lef/{name}.lef"):
        (out / view).parent.mkdir(parents=True, exist_ok=True)
        (out / view).write_text("old")
    assert main(["build", str(cdl), "--out", str(out)]) == 0
    capsys.readouterr()
    assert everything(out) == views(name)
    assert (out / "lef" / f"{name}.lef").read_text().endswith("END LIBRARY\n")
    assert (out / "gds" / f"{name}.gds").stat().st_size > 1000


@pytest.mark.parametrize("view,error,reason", [
    ("gds", "disk full in Cell.write", "disk full in Cell.write"),
    # klayout gives the error number inside its own text
    ("gds", "Write error on file: {path} (errno=28), writing layer 67/44, writing cell 'c' in Cell.write",
     "No space left on device"),
    # Python names no file when write() itself fails, as on a full disk
    ("lef", None, "No space left on device"),
])
def test_view_writer_failure(tmp_path, capsys, monkeypatch, view, error, reason):
    def failing_gds(drawing, path):
        Path(path).write_text("half")
        raise RuntimeError(error.format(path=path))

    real = Path.write_text

    def failing_lef(self, text, *arguments, **keywords):
        if self.suffix == ".lef":
            raise OSError(28, "No space left on device")
        return real(self, text, *arguments, **keywords)

    if view == "gds":
        monkeypatch.setattr(build_module, "write_gds", failing_gds)
    else:
        monkeypatch.setattr(Path, "write_text", failing_lef)
    out = tmp_path / "out"
    message = refused(capsys, ["build", INVERTER, "--out", out])
    assert message.startswith(f"{INVERTER}: {CELL}: cannot write {out / '.views-'}")
    assert message.endswith(f"/{CELL}.{view} ({reason})")
    assert everything(tmp_path) == []


# ----------------------------------------------------------------------------
# Errors of the later stages
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stage,error,reason", [
    ("fold_netlist", FoldError("nfet W = 1.1 um lies in a folding gap"), "nfet W = 1.1 um lies in a folding gap"),
    ("place_all", PlaceError("CP-SAT ended with status INFEASIBLE on the diffusion breaks"),
     "CP-SAT ended with status INFEASIBLE on the diffusion breaks"),
    ("_narrowest", CompactionError(f"{CELL}: the compaction's distances cannot all hold"),
     "the compaction's distances cannot all hold"),
    ("_narrowest", RouteError(f"{CELL}: net Y has no path", "Y"), "net Y has no path"),
    ("check_grid", GridError(f"{CELL}: li1 vertex at (0.99, 0.748) um is off the grid"),
     "li1 vertex at (0.99, 0.748) um is off the grid"),
])
def test_stage_error_names_file_and_cell(tmp_path, capsys, monkeypatch, stage, error, reason):
    def failing(*arguments, **keywords):
        raise error

    monkeypatch.setattr(build_module, stage, failing)
    out = tmp_path / "out"
    assert refused(capsys, ["build", INVERTER, "--out", out]) == f"{INVERTER}: {CELL}: {reason}"
    assert not out.exists()


def test_unproved_core_cell_names_file_and_cell(tmp_path, capsys, monkeypatch):
    # the placement error that a netlist can give: --core on a cell whose
    # least break count was not proved within the work limit
    real = build_module.place_all

    def place_all(fingers, **limits):
        placed = real(fingers, **limits)
        placed.statuses[0] = placed.status = "FEASIBLE"
        return placed

    monkeypatch.setattr(build_module, "place_all", place_all)
    out = tmp_path / "out"
    message = refused(capsys, ["build", INVERTER, "--core", "--out", out])
    assert message == (f"{INVERTER}: {CELL}: the least diffusion breaks among the placements that fit the room "
                       f"of this core cell was not proved within the work limit")
    assert not out.exists()


def test_batch_names_file_and_cell(tmp_path):
    out = tmp_path / "out"
    out.write_text("kept")
    cdl, report, error = _build_one((str(INVERTER), str(out), CELL))
    assert report is None
    assert error == f"{INVERTER}: {CELL}: cannot write {out} (Not a directory)"


def test_batch_removes_the_old_views_of_the_cell(tmp_path, monkeypatch):
    # the file's name is not the cell's, so the old views go by the cell
    def failing(fingers, **limits):
        raise PlaceError("CP-SAT ended with status INFEASIBLE on the diffusion breaks")

    monkeypatch.setattr(build_module, "place_all", failing)
    cdl = tmp_path / "nand2.cdl"
    cdl.write_text(inverter("my_inv"))
    out = tmp_path / "out"
    for view in ("gds/my_inv.gds", "lef/my_inv.lef", "reports/my_inv.json"):
        (out / view).parent.mkdir(parents=True, exist_ok=True)
        (out / view).write_text("stale")
    _, report, error = _build_one((str(cdl), str(out), "my_inv"))
    assert report is None
    assert error == f"{cdl}: my_inv: CP-SAT ended with status INFEASIBLE on the diffusion breaks"
    assert everything(out) == [Path("gds"), Path("lef"), Path("reports")]


def test_batch_stage_error(tmp_path, monkeypatch):
    def failing(fingers, **limits):
        raise PlaceError("CP-SAT ended with status INFEASIBLE on the diffusion breaks")

    monkeypatch.setattr(build_module, "place_all", failing)
    _, report, error = _build_one((str(INVERTER), str(tmp_path / "out"), CELL))
    assert report is None
    assert error == f"{INVERTER}: {CELL}: CP-SAT ended with status INFEASIBLE on the diffusion breaks"
    assert os.listdir(tmp_path) == []


# ----------------------------------------------------------------------------
# Earlier views, duplicate cells, and the file system's true reasons
# ----------------------------------------------------------------------------

def earlier_views(out, name):
    for view in (f"gds/{name}.gds", f"lef/{name}.lef"):
        (out / view).parent.mkdir(parents=True, exist_ok=True)
        (out / view).write_text("earlier")


def test_refused_netlist_removes_the_earlier_views(tmp_path, capsys):
    # the file's name is not the cell's, which is found in the refused file
    cdl = tmp_path / "rebuilt.cdl"
    cdl.write_text(inverter("my_inv").replace("W=0.80 L=0.15", "W=0.80 L=0.18"))
    out = tmp_path / "out"
    earlier_views(out, "my_inv")
    earlier_views(out, "other")
    message = refused(capsys, ["build", cdl, "--out", out])
    assert message == f"{cdl}:3: MP0: L = 0.18 um, the library's L is 0.15 um"
    assert everything(out) == [Path("gds"), Path("gds/other.gds"), Path("lef"), Path("lef/other.lef")]


def test_failed_stage_removes_the_earlier_views(tmp_path, capsys, monkeypatch, fresh):
    def failing(fingers, **limits):
        raise PlaceError("CP-SAT ended with status INFEASIBLE on the diffusion breaks")

    monkeypatch.setattr(build_module, "place_all", failing)
    cdl, name = fresh
    out = tmp_path / "out"
    earlier_views(out, name)
    message = refused(capsys, ["build", cdl, "--out", out])
    assert message == f"{cdl}: {name}: CP-SAT ended with status INFEASIBLE on the diffusion breaks"
    assert everything(out) == [Path("gds"), Path("lef")]


@pytest.mark.parametrize("same_file", [False, True])
def test_batch_refuses_two_netlists_of_one_cell(tmp_path, capsys, same_file):
    first = tmp_path / "a" / "x.cdl"
    second = first if same_file else tmp_path / "b" / "y.cdl"
    for path in (first, second):
        path.parent.mkdir(exist_ok=True)
        path.write_text(inverter("twice"))
    out = tmp_path / "out"
    message = refused(capsys, ["batch", first, second, "--out", out])
    assert message == (f"{first} and {second} both hold cell twice, so one build would overwrite "
                       f"the other; no cell was built")
    assert not out.exists()


def test_dangling_out_link_names_its_target(tmp_path, capsys):
    out = tmp_path / "out"
    out.symlink_to(tmp_path / "missing")
    message = refused(capsys, ["build", INVERTER, "--out", out])
    assert message == (f"{INVERTER}: {CELL}: cannot write {out} (a symbolic link to "
                       f"{tmp_path / 'missing'}, which does not exist)")
    assert everything(tmp_path) == [Path("out")]


def test_message_shows_the_file_name_escaped(tmp_path, capsys):
    cdl = tmp_path / "inv\x1b[2J.cdl"
    cdl.write_text(inverter("escaped_name").replace("W=0.80 L=0.15", "W=0.80 L=0.18"))
    message = refused(capsys, ["build", cdl, "--out", tmp_path / "out"])
    assert message == f"{tmp_path}/inv\\x1b[2J.cdl:3: MP0: L = 0.18 um, the library's L is 0.15 um"
