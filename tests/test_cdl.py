# ----------------------------------------------------------------------------
# test_cdl.py  CDL reader on good, bad and limit netlists
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from skcellsynth import cdl
from skcellsynth.build import synthesise
from skcellsynth.cdl import read_cdl
from skcellsynth.model import NetlistError

CASES = Path(__file__).parent / "cases"
BAD = CASES / "bad"
REGRESS = CASES / "regress"

# Bad netlists in tests/cases/bad, one refusal each, with the line the
# refusal names and a keyword of its reason.
REFUSALS = {
    # syntax
    "syntax_error.cdl":          (6,  "unknown card"),
    "missing_terminals.cdl":     (6,  "missing terminals"),
    "bad_number.cdl":            (6,  "cannot read W=0.5l"),
    "unknown_key.cdl":           (6,  "unknown key"),
    "port_twice.cdl":            (5,  "listed twice"),
    "unknown_subckt.cdl":        (6,  "unknown subcircuit"),
    "instance_nets.cdl":         (6,  "5 nets for the 6 ports"),
    "missing_ends.cdl":          (7,  "missing .ENDS"),
    "no_subckt.cdl":             (4,  "no .SUBCKT"),

    # device model and size
    "wrong_model.cdl":           (6,  "device model"),
    "wrong_l.cdl":               (7,  "library's L"),
    "l_0p16.cdl":                (6,  "library's L"),
    "w_below_min.cdl":           (6,  "below the least width"),
    "w_0p355.cdl":               (6,  "below the least width of 0.36 um for an nfet"),
    "w_0p355_pfet.cdl":          (7,  "below the least width of 0.42 um for a pfet"),
    "pfet_w_0p415.cdl":          (7,  "below the least width of 0.42 um for a pfet"),
    "w_off_grid.cdl":            (6,  "off the 0.005 um grid"),
    "w_in_gap.cdl":              (6,  "folding gap"),

    # one grid step inside each gap edge
    "gap_n_0p515.cdl":           (6,  "folding gap"),
    "gap_n_0p835.cdl":           (6,  "folding gap"),
    "gap_n_1p025.cdl":           (6,  "folding gap"),
    "gap_n_1p255.cdl":           (6,  "folding gap"),
    "gap_n_1p535.cdl":           (6,  "folding gap"),
    "gap_n_1p675.cdl":           (6,  "folding gap"),
    "gap_n_2p045.cdl":           (6,  "folding gap"),
    "gap_n_2p095.cdl":           (6,  "folding gap"),
    "gap_p_0p81.cdl":            (7,  "folding gap"),
    "gap_p_0p835.cdl":           (7,  "folding gap"),

    # connections
    "port_mismatch.cdl":         (5,  "not connected"),
    "supply_not_port.cdl":       (7,  "is not a port"),
    "dangling_net.cdl":          (8,  "dangling net N1"),
    "floating_gate.cdl":         (8,  "dangling net N1"),
    "wrong_body.cdl":            (6,  "body terminal"),
    "pass_only_port.cdl":        (10, "pass devices"),
    "input_on_pass_device.cdl":  (10, "input port A"),
}

GOOD = sorted(CASES.glob("*.cdl"))

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

INVERTER = f"""\
.SUBCKT inv A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB {NFET} W={{n}} L=0.15
MP0 Y A VPWR VPB {PFET} W={{p}} L=0.15
.ENDS
"""


def write(tmp_path, text, name="cell.cdl"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_every_bad_case_has_an_entry():
    assert sorted(path.name for path in BAD.glob("*.cdl")) == sorted(REFUSALS)


@pytest.mark.parametrize("name", sorted(REFUSALS))
def test_bad_case_refused(name):
    line, keyword = REFUSALS[name]
    with pytest.raises(NetlistError) as info:
        read_cdl(BAD / name)
    message = str(info.value)
    assert name in message
    assert f":{line}:" in message
    assert keyword in message
    assert info.value.line == line


@pytest.mark.parametrize("name", sorted(REFUSALS))
def test_bad_case_has_banner(name):
    lines = (BAD / name).read_text().splitlines()
    assert lines[0].startswith("* ---") and lines[2].startswith("* ---")
    assert lines[1].startswith(f"* {name}")
    assert lines[3].startswith("* Refusal: ")


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError) as info:
        read_cdl(tmp_path / "absent.cdl")
    assert "absent.cdl" in str(info.value)


def test_empty_file(tmp_path):
    with pytest.raises(NetlistError) as info:
        read_cdl(write(tmp_path, "", "empty.cdl"))
    assert "empty.cdl" in str(info.value)
    assert "no .SUBCKT" in str(info.value)


def test_binary_file(tmp_path):
    path = tmp_path / "binary.cdl"
    path.write_bytes(b"\xff\xfe\x00\x81.SUBCKT")
    with pytest.raises(NetlistError):
        read_cdl(path)


def test_refusal_writes_nothing(tmp_path):
    path = write(tmp_path, (BAD / "w_in_gap.cdl").read_text())
    with pytest.raises(NetlistError):
        read_cdl(path)
    assert list(tmp_path.iterdir()) == [path]


# ----------------------------------------------------------------------------
# Good netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", GOOD, ids=[path.name for path in GOOD])
def test_good_netlist_read(path):
    netlist = read_cdl(path)
    assert netlist.name == path.stem
    assert netlist.path == str(path)
    assert set(netlist.directions) == set(netlist.ports)


def test_inverter():
    netlist = read_cdl(CASES / "skcell7t_inv_x1.cdl")
    assert netlist.directions["A"] == "input"
    assert netlist.directions["Y"] == "output"
    for supply in ("VPWR", "VGND", "VPB", "VNB"):
        assert netlist.directions[supply] == "inout"
    nfet, pfet = netlist.devices
    assert (nfet.name, nfet.kind, nfet.drain, nfet.gate, nfet.source, nfet.body) == \
        ("MN0", "n", "Y", "A", "VGND", "VNB")
    assert (nfet.w, nfet.l, nfet.line) == (510, 150, 5)
    assert (pfet.kind, pfet.body, pfet.w, pfet.l) == ("p", "VPB", 800, 150)


def test_xor2_directions():
    netlist = read_cdl(CASES / "skcell7t_xor2_tg.cdl")
    assert {port: netlist.directions[port] for port in netlist.signal_ports()} == \
        {"A": "input", "B": "input", "Y": "output"}
    assert len(netlist.devices) == 12


@pytest.mark.parametrize("name,ports", [
    ("skcell7t_tap.cdl", ["VGND", "VPWR"]),
    ("skcell7t_fill_x1.cdl", ["VGND", "VNB", "VPB", "VPWR"]),
    ("skcell7t_fill_x2.cdl", ["VGND", "VNB", "VPB", "VPWR"]),
])
def test_supply_only_cells(name, ports):
    netlist = read_cdl(CASES / name)
    assert netlist.ports == ports
    assert netlist.devices == []
    assert set(netlist.directions.values()) == {"inout"}


# ----------------------------------------------------------------------------
# Limits just inside
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("n,p", [
    ("0.51", "0.80"), ("0.84", "0.80"), ("1.02", "0.80"), ("1.26", "0.80"),
    ("1.53", "0.80"), ("1.68", "0.80"), ("2.04", "0.80"), ("2.10", "0.80"),
    ("0.51", "0.805"), ("0.51", "0.84"), ("0.36", "0.42"),
])
def test_width_just_inside_accepted(tmp_path, n, p):
    netlist = read_cdl(write(tmp_path, INVERTER.format(n=n, p=p)))
    nfet, pfet = netlist.devices
    assert (nfet.w, pfet.w) == (round(float(n) * 1000), round(float(p) * 1000))


def test_number_forms(tmp_path):
    text = f"""\
.subckt inv A VGND VNB VPB VPWR Y
* continuation and lower-case keys
MN0 Y A VGND VNB {NFET}
+ w = 0.51u l=0.15U
MP0 Y A VPWR VPB {PFET} W=.8 L=1.5e-1
.ends inv
"""
    nfet, pfet = read_cdl(write(tmp_path, text)).devices
    assert (nfet.w, nfet.l, nfet.line) == (510, 150, 3)
    assert (pfet.w, pfet.l) == (800, 150)


def test_parallel_copies(tmp_path):
    text = INVERTER.format(n="0.51 m=3", p="0.80 M=2")
    names = [device.name for device in read_cdl(write(tmp_path, text)).devices]
    assert names == ["MN0", "MN0_m2", "MN0_m3", "MP0", "MP0_m2"]


# ----------------------------------------------------------------------------
# Flattening and directions
# ----------------------------------------------------------------------------

def test_flattened_instances(tmp_path):
    text = f"""\
.SUBCKT buf A VGND VNB VPB VPWR X
XI0 A N VGND VNB VPB VPWR twostage
MNX X N VGND VNB {NFET} W=0.51 L=0.15
MPX X N VPWR VPB {PFET} W=0.80 L=0.15
.ENDS
.SUBCKT twostage IN OUT VGND VNB VPB VPWR
MN0 MID IN VGND VNB {NFET} W=0.51 L=0.15
MP0 MID IN VPWR VPB {PFET} W=0.80 L=0.15
MN1 OUT MID VGND VNB {NFET} W=0.51 L=0.15
MP1 OUT MID VPWR VPB {PFET} W=0.80 L=0.15
.ENDS
"""
    netlist = read_cdl(write(tmp_path, text))
    assert netlist.name == "buf"
    names = {device.name: device for device in netlist.devices}
    assert sorted(names) == ["MNX", "MPX", "XI0_MN0", "XI0_MN1", "XI0_MP0", "XI0_MP1"]
    assert (names["XI0_MN0"].drain, names["XI0_MN0"].gate) == ("XI0_MID", "A")
    assert (names["XI0_MN1"].drain, names["XI0_MN1"].line) == ("N", 9)
    assert netlist.directions["A"] == "input"
    assert netlist.directions["X"] == "output"


def test_stacked_output_is_restored(tmp_path):
    text = f"""\
.SUBCKT nand2 A B VGND VNB VPB VPWR Y
MNA Y A N1 VNB {NFET} W=0.51 L=0.15
MNB N1 B VGND VNB {NFET} W=0.51 L=0.15
MPA Y A VPWR VPB {PFET} W=0.80 L=0.15
MPB Y B VPWR VPB {PFET} W=0.80 L=0.15
.ENDS
"""
    directions = read_cdl(write(tmp_path, text)).directions
    assert (directions["A"], directions["B"], directions["Y"]) == ("input", "input", "output")


def test_output_with_stacks_on_both_sides(tmp_path):
    # Schmitt inverter: neither stack reaches Y in one device
    text = f"""\
.SUBCKT schmitt A VGND VNB VPB VPWR Y
MP1 P1 A VPWR VPB {PFET} W=0.80 L=0.15
MP2 Y A P1 VPB {PFET} W=0.80 L=0.15
MP3 P1 Y VGND VPB {PFET} W=0.42 L=0.15
MN1 N1 A VGND VNB {NFET} W=0.51 L=0.15
MN2 Y A N1 VNB {NFET} W=0.51 L=0.15
MN3 N1 Y VPWR VNB {NFET} W=0.42 L=0.15
.ENDS
"""
    directions = read_cdl(write(tmp_path, text)).directions
    assert (directions["A"], directions["Y"]) == ("input", "output")


def test_tie_high_output(tmp_path):
    text = f"""\
.SUBCKT tiehi VGND VNB VPB VPWR HI
MND LO LO VGND VNB {NFET} W=0.42 L=0.15
MPH HI LO VPWR VPB {PFET} W=0.80 L=0.15
.ENDS
"""
    assert read_cdl(write(tmp_path, text)).directions["HI"] == "output"


def test_device_graph_of_inverter():
    netlist = cdl.read_cdl(CASES / "skcell7t_inv_x1.cdl")
    graph = cdl.device_graph(netlist)
    assert set(graph.nodes) >= {"A", "Y", "VGND", "VPWR"}
    edges = {key: data for _, _, key, data in graph.edges(keys=True, data=True)}
    assert edges["MN0"]["kind"] == "n" and edges["MN0"]["gate"] == "A" and edges["MN0"]["w"] == 510
    assert edges["MP0"]["kind"] == "p" and edges["MP0"]["w"] == 800
    assert graph.number_of_edges("Y", "VGND") == 1 and graph.number_of_edges("Y", "VPWR") == 1


# ----------------------------------------------------------------------------
# pfet floor
# ----------------------------------------------------------------------------

PFET_REASON = ("below the least width of 0.42 um for a pfet, because the kit's models "
               "have no pfet_01v8 bin below 0.42 um at L = 0.15 um and the diffusion "
               "contact enclosure (licon.5a, licon.5c) does not fit")


def test_pfet_at_floor_is_built():
    path = REGRESS / "inv_p0p42.cdl"
    nfet, pfet = read_cdl(path).devices
    assert (nfet.kind, nfet.w, pfet.kind, pfet.w) == ("n", 420, "p", 420)

    drawing, report = synthesise(path)
    assert (report["cell"], report["sites"], report["fingers"]) == ("inv_p0p42", 3, 2)
    strips = sorted(rect[1::2] for layer, rect, _ in drawing.shapes if layer == "diff")
    assert strips == [(235, 655), (1340, 1760)]


def test_pfet_below_floor_gives_reason():
    path = BAD / "pfet_w_0p415.cdl"
    with pytest.raises(NetlistError) as info:
        read_cdl(path)
    assert str(info.value) == f"{path}:7: MP0: W = 0.415 um is {PFET_REASON}"


@pytest.mark.parametrize("p", ["0.36", "0.4", "0.415"])
def test_narrow_pfet_refused(tmp_path, p):
    path = write(tmp_path, INVERTER.format(n="0.36", p=p))
    with pytest.raises(NetlistError) as info:
        read_cdl(path)
    assert info.value.line == 3
    assert info.value.reason == f"MP0: W = {p} um is {PFET_REASON}"
