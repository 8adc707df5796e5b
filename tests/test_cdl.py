# ----------------------------------------------------------------------------
# test_cdl.py  CDL reader on good, bad and limit netlists
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

from skcellsynth import cdl, fold
from skcellsynth.build import synthesise
from skcellsynth.cdl import read_cdl
from skcellsynth.model import Device, NetlistError, shown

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
    "no_subckt.cdl":             (None, "no .SUBCKT"),
    "w_underscore.cdl":          (6,  "cannot read W=0.5_1"),

    # top subcircuit and its name
    "escaped_cell.cdl":          (5,  "plain identifier"),
    "name_65.cdl":               (5,  "65 characters, more than the 64 allowed"),
    "two_tops.cdl":              (9,  "inv_a (line 5) and inv_b (line 9) are instantiated by no other"),
    "no_top.cdl":                (5,  "none of them is the top one"),

    # limits of one cell
    "depth_9.cdl":               (27, "level 9 of the hierarchy, deeper than the 8 levels"),
    "devices_65.cdl":            (7,  "65 devices, more than the 64 allowed"),
    "fingers_129.cdl":           (7,  "129 fingers, more than the 128 allowed"),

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
    "one_rail_output.cdl":       (8,  "output port Y has a channel path to VPWR but none to VGND"),

    # supplies in their roles
    "supply_vpb_output.cdl":     (6,  "MN0: VPB is the pfet body supply and may only be a body terminal, not the drain"),
    "supply_vnb_gate.cdl":       (7,  "MN1: VNB is the nfet body supply and may only be a body terminal, not the gate"),
    "supply_vpwr_output.cdl":    (7,  "MN0: the channel joins VPWR to VGND, so one supply would be an output"),
    "net_clash.cdl":             (11, "net MID of XI0 and net XI0_MID both become XI0_MID"),
}

GOOD = sorted(CASES.glob("*.cdl"))
REGRESSION = sorted(REGRESS.glob("*.cdl"))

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
    path.write_text(text, encoding="utf-8")
    return path


def refusal(path, cell=None):
    with pytest.raises(NetlistError) as info:
        read_cdl(path, cell)
    return info.value


class Calls:
    """Counts the calls of one function of a module while the block runs,
    and raises once they pass a bound, so that a search gone wide fails at
    once instead of running for minutes."""

    def __init__(self, module, function, bound):
        self.file, self.function, self.bound, self.count = module.__file__, function, bound, 0

    def _profile(self, frame, event, argument):
        code = frame.f_code
        if event == "call" and code.co_name == self.function and code.co_filename == self.file:
            self.count += 1
            if self.count > self.bound:
                raise AssertionError(f"{self.function} called more than {self.bound} times")

    def __enter__(self):
        sys.setprofile(self._profile)
        return self

    def __exit__(self, *exception):
        sys.setprofile(None)
        return False


def inverters(name, count, first="A"):
    """A chain of count inverters from port A to port Y, one card a device."""
    nets = [first] + [f"N{index}" for index in range(1, count)] + ["Y"]
    cards = [f".SUBCKT {name} A VGND VNB VPB VPWR Y"]
    for index in range(count):
        cards.append(f"MN{index} {nets[index + 1]} {nets[index]} VGND VNB {NFET} W=0.51 L=0.15")
        cards.append(f"MP{index} {nets[index + 1]} {nets[index]} VPWR VPB {PFET} W=0.80 L=0.15")
    return "\n".join(cards + [".ENDS", ""])


def nested(levels):
    """levels subcircuits, each instantiating the next, the last an inverter."""
    cards = []
    for level in range(1, levels):
        cards += [f".SUBCKT level{level} A VGND VNB VPB VPWR Y",
                  f"XI{level} A VGND VNB VPB VPWR Y level{level + 1}", ".ENDS"]
    return "\n".join(cards) + "\n" + inverters(f"level{levels}", 1)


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
    # a whole-file refusal names the file only
    assert (f":{line}:" in message) if line is not None else message.startswith(f"{BAD / name}: ")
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


@pytest.mark.parametrize("path", REGRESSION, ids=[path.name for path in REGRESSION])
def test_regression_netlist_read(path):
    netlist = read_cdl(path)
    assert netlist.name == path.stem
    assert netlist.devices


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


@pytest.mark.parametrize("card", [
    "MN0 Y A VGND VNB {nfet} L=0.15\n+W=0.51",
    "MN0 Y A VGND VNB {nfet}\n+W=0.51 L=0.15",
    "MN0 Y A VGND VNB {nfet} L=0.15 W=\n+0.51",
    "MN0 Y A VGND VNB {nfet} L=0.15 W\n+=0.51",
    "MN0 Y A VGND VNB\n+{nfet}\n+ W=0.51 L=0.15",
], ids=["plus_key", "plus_first", "value_on_next", "equals_on_next", "model_on_next"])
def test_continuation_without_space(tmp_path, card):
    text = f"""\
.SUBCKT inv A VGND VNB VPB VPWR Y
{card.format(nfet=NFET)}
MP0 Y A VPWR VPB {PFET} W=0.80 L=0.15
.ENDS
"""
    nfet, pfet = read_cdl(write(tmp_path, text)).devices
    assert (nfet.w, nfet.l, nfet.line) == (510, 150, 2)
    assert (pfet.w, pfet.line) == (800, 2 + card.count("\n") + 1)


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


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["0.5_1", "nan", "inf", "-inf", "0x1p-1", " 1_000", "1e999", "0.51uu",
                                  "u", "0.51um", "0,51", "1.5e", "+", "5.1e-1n"])
def test_width_that_is_not_a_decimal_number(tmp_path, text):
    error = refusal(write(tmp_path, INVERTER.format(n=text, p="0.80")))
    assert error.line == 2
    assert error.reason == f"syntax error: cannot read W={text.strip()} as a number"


@pytest.mark.parametrize("text", ["2.5", "0", "-1"])
def test_m_that_is_not_a_whole_number(tmp_path, text):
    error = refusal(write(tmp_path, INVERTER.format(n=f"0.51 m={text}", p="0.80")))
    assert (error.line, error.reason) == (2, f"syntax error: MN0: m={float(text):g} is not a whole "
                                             f"number of at least 1")


@pytest.mark.parametrize("text", ["2u", "1_0", "nan", "0x2"])
def test_m_that_is_not_a_number(tmp_path, text):
    error = refusal(write(tmp_path, INVERTER.format(n=f"0.51 m={text}", p="0.80")))
    assert (error.line, error.reason) == (2, f"syntax error: cannot read m={text} as a number")


@pytest.mark.parametrize("n,m", [("510e-3", "2"), ("+0.51", "2.0"), ("0.51E0", "2e0"), ("51.e-2u", "02")])
def test_other_decimal_forms(tmp_path, n, m):
    devices = read_cdl(write(tmp_path, INVERTER.format(n=f"{n} M={m}", p="0.80"))).devices
    assert [(device.name, device.w) for device in devices] == [("MN0", 510), ("MN0_m2", 510), ("MP0", 800)]


# ----------------------------------------------------------------------------
# Top subcircuit
# ----------------------------------------------------------------------------

BUFFER = f"""\
.SUBCKT twostage IN OUT VGND VNB VPB VPWR
MN0 MID IN VGND VNB {NFET} W=0.51 L=0.15
MP0 MID IN VPWR VPB {PFET} W=0.80 L=0.15
MN1 OUT MID VGND VNB {NFET} W=0.51 L=0.15
MP1 OUT MID VPWR VPB {PFET} W=0.80 L=0.15
.ENDS
.SUBCKT buf A VGND VNB VPB VPWR X
XI0 A X VGND VNB VPB VPWR twostage
.ENDS
* never instantiated by buf, and its port B is unused
.SUBCKT spare A B VGND VNB VPB VPWR Y
MN0 Y A VGND VNB {NFET} W=0.51 L=0.15
MP0 Y A VPWR VPB {PFET} W=0.80 L=0.15
XI0 A Y VGND VNB VPB VPWR twostage
.ENDS
"""


def test_helper_placed_first_is_not_the_cell(tmp_path):
    text = BUFFER.split("* never")[0]
    netlist = read_cdl(write(tmp_path, text))
    assert netlist.name == "buf"
    assert netlist.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert sorted(device.name for device in netlist.devices) == ["XI0_MN0", "XI0_MN1", "XI0_MP0", "XI0_MP1"]


def test_two_tops_need_a_cell(tmp_path):
    path = write(tmp_path, BUFFER)
    error = refusal(path)
    assert error.line == 11
    assert "buf (line 7) and spare (line 11) are instantiated by no other" in error.reason


@pytest.mark.parametrize("cell,devices", [("buf", 4), ("twostage", 4)])
def test_cell_names_the_top(tmp_path, cell, devices):
    # only what the top reaches is flattened and checked, so spare's
    # unused port B does not stop buf or twostage
    netlist = read_cdl(write(tmp_path, BUFFER), cell=cell)
    assert netlist.name == cell
    assert len(netlist.devices) == devices


def test_unused_port_of_a_reached_subcircuit_refused(tmp_path):
    text = BUFFER.replace("XI0 A X VGND VNB VPB VPWR twostage", "XI0 A X VGND VNB VPB VPWR spare2") \
        .replace(".SUBCKT spare A B", ".SUBCKT spare2 A X VGND VNB VPB VPWR\nXS A X VGND VNB VPB VPWR twostage"
                 "\n.ENDS\n.SUBCKT spare A B")
    assert read_cdl(write(tmp_path, text), cell="buf").name == "buf"
    error = refusal(write(tmp_path, BUFFER.replace("XI0 A X VGND VNB VPB VPWR twostage",
                                                   "XI0 A A VGND VNB VPB VPWR X spare")))
    assert (error.line, error.reason) == (11, "port B of spare is not connected to any device")


@pytest.mark.parametrize("cell", ["nand9", "Buf", "", "../buf"])
def test_cell_that_names_no_subcircuit(tmp_path, cell):
    path = write(tmp_path, BUFFER)
    error = refusal(path, cell)
    assert error.line is None
    assert str(error) == f"{path}: no .SUBCKT {cell} in the file"


def test_file_name_differs_from_cell(tmp_path):
    text = (CASES / "regress" / "nand2.cdl").read_text().replace(".SUBCKT nand2 ", ".SUBCKT my_nand2 ")
    netlist = read_cdl(write(tmp_path, text, "nand2.cdl"))
    assert netlist.name == "my_nand2"
    assert len(netlist.devices) == 4


@pytest.mark.parametrize("name", ["a" * 64, "x_1", "9track", "A"])
def test_name_inside_the_limits(tmp_path, name):
    assert read_cdl(write(tmp_path, inverters(name, 1))).name == name


@pytest.mark.parametrize("length", [65, 300])
def test_name_too_long(tmp_path, length):
    name = "c" * length
    error = refusal(write(tmp_path, "* long name\n" + inverters(name, 1)))
    assert error.line == 2
    assert error.reason == (f".SUBCKT {name[:16]}...: the cell name has {length} characters, "
                            f"more than the 64 allowed")


@pytest.mark.parametrize("name", ["../../escaped_cell", "a/b", "cell.gds", "nand-2", "x\\y", "~"])
def test_name_not_an_identifier(tmp_path, name):
    error = refusal(write(tmp_path, inverters(name, 1)))
    assert error.line == 1
    assert f".SUBCKT {name}: the cell name must be a plain identifier" in error.reason


def test_name_not_ascii(tmp_path):
    # refused with the other characters outside a comment, before the name check
    error = refusal(write(tmp_path, inverters("café", 1)))
    assert error.line == 1
    assert error.reason == ("character U+00E9 (LATIN SMALL LETTER E WITH ACUTE) at column 12 outside a "
                            "comment, where a card holds only printable ASCII, spaces and tabs")


def test_helper_name_stays_free(tmp_path):
    # only the top name names files
    text = BUFFER.split("* never")[0].replace("twostage", "two-stage.x")
    assert read_cdl(write(tmp_path, text)).name == "buf"


# ----------------------------------------------------------------------------
# Limits of one cell
# ----------------------------------------------------------------------------

def test_eight_levels_accepted(tmp_path):
    netlist = read_cdl(write(tmp_path, nested(8)))
    assert netlist.name == "level1"
    assert [device.name for device in netlist.devices] == \
        ["XI1_XI2_XI3_XI4_XI5_XI6_XI7_MN0", "XI1_XI2_XI3_XI4_XI5_XI6_XI7_MP0"]


def test_nine_levels_refused(tmp_path):
    error = refusal(write(tmp_path, nested(9)))
    assert error.line == 23
    assert error.reason == ("XI8: subcircuit level9 would be level 9 of the hierarchy, deeper than "
                            "the 8 levels allowed (the top subcircuit is level 1)")


def test_deep_nesting_is_refused_quickly(tmp_path):
    path = write(tmp_path, nested(1500))
    # levels 1 to 8 are walked, and the instance of level 9 is refused
    with Calls(cdl, "visit", 8) as calls:
        error = refusal(path)
    assert calls.count == 8
    assert error.line == 23
    assert "level 9 of the hierarchy" in error.reason


def test_empty_subcircuits_do_not_multiply(tmp_path):
    # ten instances at each of seven levels would be ten million walks
    cards = [inverters("fan", 1).replace(".ENDS", "\n".join(f"XE{index} VGND VPWR empty1"
                                                             for index in range(10)) + "\n.ENDS")]
    for level in range(1, 8):
        below = [f"XE{index} VGND VPWR empty{level + 1}" for index in range(10)] if level < 7 else []
        cards.append("\n".join([f".SUBCKT empty{level} VGND VPWR", *below, ".ENDS", ""]))
    # the top, then each empty subcircuit once at its first level
    with Calls(cdl, "visit", 8) as calls:
        netlist = read_cdl(write(tmp_path, "".join(cards)))
    assert calls.count == 8
    assert [device.name for device in netlist.devices] == ["MN0", "MP0"]


@pytest.mark.parametrize("n,p", [("32", "32"), ("1", "63")])
def test_64_devices_accepted(tmp_path, n, p):
    netlist = read_cdl(write(tmp_path, INVERTER.format(n=f"0.51 m={n}", p=f"0.80 m={p}")))
    assert len(netlist.devices) == 64


def test_64_device_cards_accepted(tmp_path):
    assert len(read_cdl(write(tmp_path, inverters("chain", 32))).devices) == 64


def test_65_device_cards_refused(tmp_path):
    text = inverters("chain", 33)
    error = refusal(write(tmp_path, text))
    assert error.line == 66
    assert error.reason == "MN32: the cell would hold 65 devices, more than the 64 allowed"


@pytest.mark.parametrize("m", ["100000", "1e12", "1e300"])
def test_huge_m_refused_before_any_copy(tmp_path, monkeypatch, m):
    # one device per card while reading, and MN0 once flattened
    made = []

    def device(**fields):
        made.append(fields)
        assert len(made) <= 65, "copies made before the count was checked"
        return Device(**fields)

    monkeypatch.setattr(cdl, "Device", device)
    error = refusal(write(tmp_path, INVERTER.format(n="0.51", p=f"0.80 m={m}")))
    assert len(made) == 3
    assert error.line == 3
    assert error.reason == (f"MP0 (m={int(float(m))}): the cell would hold {int(float(m)) + 1} devices, "
                            f"more than the 64 allowed")


def test_many_devices_refused_quickly(tmp_path):
    path = write(tmp_path, inverters("many", 18500))
    with Calls(cdl, "visit", 1):
        error = refusal(path)
    assert (error.line, error.reason) == (66, "MN32: the cell would hold 65 devices, more than the 64 allowed")


@pytest.mark.parametrize("n,p", [
    ("0.51", "102.235"),            # 1 + 127
    ("0.51 m=16", "6.44 m=14"),     # 16 + 14 * 8
    ("21.93 m=2", "33.81"),         # 2 * 43 + 42
])
def test_128_fingers_accepted(tmp_path, n, p):
    from skcellsynth.fold import fold_netlist
    assert len(fold_netlist(read_cdl(write(tmp_path, INVERTER.format(n=n, p=p))))) == 128


@pytest.mark.parametrize("n,p,line,name", [
    ("0.51 m=2", "102.235", 3, "MP0"),       # 2 + 127
    ("21.93 m=3", "0.80", 2, "MN0 (m=3)"),   # 3 * 43
])
def test_129_fingers_refused(tmp_path, n, p, line, name):
    error = refusal(write(tmp_path, INVERTER.format(n=n, p=p)))
    assert (error.line, error.reason) == (line, f"{name}: the cell would hold 129 fingers, more than "
                                                f"the 128 allowed")


@pytest.mark.parametrize("w,count", [("103.845", "129 fingers, more than the 128"),
                                     ("103.85", "more than the 128 fingers"),
                                     ("1e9", "more than the 128 fingers"),
                                     ("1e306", "more than the 128 fingers")])
def test_one_device_with_too_many_fingers(tmp_path, w, count):
    # the fingers of MN0 are made, and MP0 is refused before its own
    with Calls(fold, "finger_widths", 1) as calls:
        error = refusal(write(tmp_path, INVERTER.format(n="0.51", p=w)))
    assert calls.count == 1
    assert error.line == 3
    assert error.reason.startswith(f"MP0: W = {float(w):g} um folds into {count}")
    assert error.reason.endswith("a cell may hold")


def test_one_device_of_128_fingers_accepted(tmp_path):
    from skcellsynth.fold import fold_netlist
    text = f""".SUBCKT wide HI VGND VNB VPB VPWR
MP0 HI VGND VPWR VPB {PFET} W=103.04 L=0.15
.ENDS
"""
    assert len(fold_netlist(read_cdl(write(tmp_path, text)))) == 128


def test_wide_pfet_stays_legal(tmp_path):
    # 40 um in 50 fingers is inside the limits; its full build is slow
    from skcellsynth.fold import fold_netlist
    netlist = read_cdl(write(tmp_path, INVERTER.format(n="0.51", p="40")))
    assert len(fold_netlist(netlist)) == 51


# ----------------------------------------------------------------------------
# Rails of an output
# ----------------------------------------------------------------------------

HALF = f"""\
.SUBCKT half A VGND VNB VPB VPWR Y
MN0 N1 A VGND VNB {NFET} W=0.51 L=0.15
MP0 N1 A VPWR VPB {PFET} W=0.80 L=0.15
{{output}}
.ENDS
"""


@pytest.mark.parametrize("output,present,missing", [
    (f"MP1 Y N1 VPWR VPB {PFET} W=0.80 L=0.15", "VPWR", "VGND"),
    (f"MN1 Y N1 VGND VNB {NFET} W=0.51 L=0.15", "VGND", "VPWR"),
    (f"MN1 Y N1 P1 VNB {NFET} W=0.51 L=0.15\nMN2 P1 A VGND VNB {NFET} W=0.51 L=0.15", "VGND", "VPWR"),
])
def test_output_with_one_rail_refused(tmp_path, output, present, missing):
    error = refusal(write(tmp_path, HALF.format(output=output)))
    assert error.line == 4
    assert error.reason == (f"output port Y has a channel path to {present} but none to {missing}, "
                            f"so it is never driven to {missing}")


def test_output_through_a_stage_reaches_both_rails(tmp_path):
    text = HALF.format(output=f"MP1 Y N1 VPWR VPB {PFET} W=0.80 L=0.15\n"
                              f"MN1 Y A N1 VNB {NFET} W=0.51 L=0.15")
    assert read_cdl(write(tmp_path, text)).directions["Y"] == "output"


@pytest.mark.parametrize("name", ["skcell7t_tiehi.cdl", "skcell7t_tielo.cdl", "regress/conb.cdl",
                                  "regress/tiehi_fold.cdl"])
def test_tie_cells_drive_one_rail(name):
    netlist = read_cdl(CASES / name)
    assert "input" not in netlist.directions.values()
    assert "output" in netlist.directions.values()


# ----------------------------------------------------------------------------
# Line ends, characters outside comments and the file's limits
# ----------------------------------------------------------------------------
# Only a line feed ends a line (CR LF and a lone CR too), as for netgen, so
# a separator that Python's splitlines() would take as a line end neither
# hides a card in a comment nor shifts later line numbers.

PLAIN = INVERTER.format(n="0.51", p="0.80")
HIDDEN_CARD = f"MN1 Y A VGND VNB {NFET} W=0.42 L=0.15"


@pytest.mark.parametrize("end", ["\r\n", "\r"])
def test_crlf_and_cr_end_lines(tmp_path, end):
    netlist = read_cdl(write(tmp_path, PLAIN.replace("\n", end)))
    assert [device.line for device in netlist.devices] == [2, 3]


@pytest.mark.parametrize("separator", ["\u2028", "\u2029", "\x85", "\x0b", "\x0c", "\x1c", "\x1d", "\x1e"])
def test_separator_inside_a_comment_hides_no_card(tmp_path, separator):
    # the whole line is a comment, as netgen reads it
    text = PLAIN.replace(".ENDS", f"* note{separator}{HIDDEN_CARD}\n.ENDS")
    netlist = read_cdl(write(tmp_path, text))
    assert [device.name for device in netlist.devices] == ["MN0", "MP0"]


def test_line_numbers_after_a_form_feed_in_a_comment(tmp_path):
    text = "* page one\x0c\n" + PLAIN.replace("W=0.80 L=0.15", "W=0.80 L=0.18")
    error = refusal(write(tmp_path, text))
    assert error.line == 4
    assert error.reason == "MP0: L = 0.18 um, the library's L is 0.15 um"


@pytest.mark.parametrize("character,shown", [
    ("\x00", "control character U+0000"),
    ("\x0c", "control character U+000C"),
    ("\x1b", "control character U+001B"),
    ("\x7f", "control character U+007F"),
    ("\x85", "control character U+0085"),
    ("\u2028", "character U+2028 (LINE SEPARATOR)"),
    ("\xa0", "character U+00A0 (NO-BREAK SPACE)"),
])
def test_character_outside_a_comment_refused(tmp_path, character, shown):
    text = PLAIN.replace("MP0 Y A", f"MP0 Y{character}A")
    error = refusal(write(tmp_path, text))
    assert error.line == 3
    assert error.reason == (f"{shown} at column 6 outside a comment, where a card holds only printable "
                            f"ASCII, spaces and tabs")
    assert character not in str(error)


def test_byte_order_mark_refused(tmp_path):
    error = refusal(write(tmp_path, "\ufeff* netlist\n" + PLAIN))
    assert error.line == 1
    assert error.reason.startswith("invisible character U+FEFF (a byte order mark) at column 1")


def test_tab_is_a_space(tmp_path):
    netlist = read_cdl(write(tmp_path, PLAIN.replace(" ", "\t")))
    assert len(netlist.devices) == 2


def test_not_utf8_names_the_line(tmp_path):
    path = tmp_path / "latin1.cdl"
    path.write_bytes(b"* ok\n* caf\xe9\n" + PLAIN.encode())
    error = refusal(path)
    assert error.line == 2
    assert error.reason == "byte 0xe9 is not UTF-8 text"


def padded(size):
    """The inverter netlist with a comment that brings it to size bytes."""
    head = PLAIN.encode()
    filler = size - len(head) - 3
    return head + b"* " + b"x" * filler + b"\n"


def test_file_at_the_byte_limit_is_read(tmp_path):
    path = tmp_path / "big.cdl"
    path.write_bytes(padded(cdl.BYTES_MAX))
    assert path.stat().st_size == cdl.BYTES_MAX
    assert read_cdl(path).name == "inv"


def test_file_one_byte_over_the_limit_refused(tmp_path):
    path = tmp_path / "big.cdl"
    path.write_bytes(padded(cdl.BYTES_MAX + 1))
    error = refusal(path)
    assert error.line is None
    assert error.reason == f"the file is larger than the {cdl.BYTES_MAX} bytes a netlist may have, so it is not read"


@pytest.mark.parametrize("extra,accepted", [(0, True), (1, False)])
def test_line_limit(tmp_path, extra, accepted):
    lines = PLAIN.count("\n")
    path = write(tmp_path, PLAIN + "*\n" * (cdl.LINES_MAX - lines + extra))
    if accepted:
        assert read_cdl(path).name == "inv"
        return
    error = refusal(path)
    assert error.line == cdl.LINES_MAX + 1
    assert f"more than the {cdl.LINES_MAX} lines" in error.reason


def test_fifo_refused_without_waiting(tmp_path):
    # opened without waiting for a writer, and refused before a byte is read
    path = tmp_path / "pipe.cdl"
    os.mkfifo(path)
    error = refusal(path)
    assert error.line is None
    assert error.reason == "the file is a FIFO, not a regular file, so it is not read"


@pytest.mark.parametrize("path,kind", [("/dev/zero", "a character device"), (".", "a directory")])
def test_special_files_refused(path, kind):
    error = refusal(path)
    assert error.line is None
    assert error.reason == f"the file is {kind}, not a regular file, so it is not read"


@pytest.mark.parametrize("text", ["", "\n\n"])
def test_whole_file_errors_name_no_line(tmp_path, text):
    error = refusal(write(tmp_path, text))
    assert error.line is None
    assert str(error) == f"{tmp_path / 'cell.cdl'}: no .SUBCKT in the file"


def test_missing_file_names_no_line(tmp_path):
    error = refusal(tmp_path / "absent.cdl")
    assert error.line is None
    assert str(error) == f"{tmp_path / 'absent.cdl'}: cannot read the file (No such file or directory)"


def test_long_card_is_cut(tmp_path):
    text = "Q" * 1_000_000 + "\n" + PLAIN
    error = refusal(write(tmp_path, text))
    assert error.line == 1
    assert error.reason == f"syntax error: unknown card {'Q' * 80}... (1000000 characters)"


def test_long_name_in_a_later_check_is_cut(tmp_path):
    # a net of 500 characters on one gate only
    net = "N" * 500
    text = PLAIN.replace("MP0 Y A", f"MP0 Y {net}")
    error = refusal(write(tmp_path, text))
    assert error.reason == f"dangling net {'N' * 80}... (500 characters): it reaches only device MP0"


def test_file_name_is_shown_escaped(tmp_path):
    path = tmp_path / "bad\x1b[31m.cdl"
    error = refusal(path)
    assert "\x1b" not in str(error)
    assert str(error).startswith(f"{tmp_path}/bad\\x1b[31m.cdl: cannot read the file")


@pytest.mark.parametrize("body,reason", [
    ("VPWR", "MP0: body terminal is VPWR, but every pfet body must be VPB"),
    ("VNB", "MP0: body terminal is VNB, but every pfet body must be VPB"),
])
def test_rail_as_body_refused(tmp_path, body, reason):
    error = refusal(write(tmp_path, PLAIN.replace("VPWR VPB", f"VPWR {body}")))
    assert error.line == 3
    assert error.reason == reason


@pytest.mark.parametrize("supply,terminal,line", [
    ("VPB", "drain", 2), ("VNB", "drain", 2), ("VPB", "source", 2), ("VNB", "gate", 2),
])
def test_body_supply_on_a_channel_or_gate_refused(tmp_path, supply, terminal, line):
    card = {"drain": f"MN0 {supply} A N1 VNB", "source": f"MN0 Y A {supply} VNB",
            "gate": f"MN0 Y {supply} VGND VNB"}[terminal]
    text = PLAIN.replace("MN0 Y A VGND VNB", card)
    error = refusal(write(tmp_path, text))
    assert error.line == line
    kind = "pfet" if supply == "VPB" else "nfet"
    assert error.reason == f"MN0: {supply} is the {kind} body supply and may only be a body terminal, not the {terminal}"


def test_rail_to_rail_channel_refused(tmp_path):
    # an output named VGND: the pfet joins VPWR to VGND
    text = PLAIN.replace(" Y\n", "\n", 1).replace("MN0 Y", "MN0 VGND").replace("MP0 Y", "MP0 VGND")
    error = refusal(write(tmp_path, text))
    assert error.line == 3
    assert error.reason == "MP0: the channel joins VPWR to VGND, so one supply would be an output"


def test_rail_on_a_gate_and_on_an_nfet_drain_is_read(tmp_path):
    # a gate held at a rail, and an nfet whose drain is VPWR (the Schmitt
    # inverter's feedback device), are in their roles
    text = PLAIN.replace(".ENDS", f"MN1 VPWR Y N2 VNB {NFET} W=0.42 L=0.15\n"
                                  f"MN2 N2 VPWR VGND VNB {NFET} W=0.42 L=0.15\n.ENDS")
    assert len(read_cdl(write(tmp_path, text)).devices) == 4


@pytest.mark.parametrize("length,expected", [(80, "x" * 80), (81, "x" * 80 + "... (81 characters)")])
def test_shown_cuts_after_80_characters(length, expected):
    assert shown("x" * length) == expected


def test_shown_escapes_what_is_not_printable_ascii():
    assert shown("a\tb\x00\x1b[2J\u2028\ufeff\U0001f600~") == "a\\tb\\x00\\x1b[2J\\u2028\\ufeff\\U0001f600~"
    assert shown("y" * 200, None) == "y" * 200


# ----------------------------------------------------------------------------
# The cell of a refused file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text,cell,expected", [
    (PLAIN.replace("W=0.80 L=0.15", "W=0.80 L=0.18"), None, "inv"),
    (PLAIN.replace("W=0.80 L=0.15", "W=0.80 L=0.18"), "other", "other"),
    # two tops: no name can be told, so the file's stem
    (PLAIN + PLAIN.replace("inv", "inv_b"), None, "cell"),
    # the helper is instantiated, so the top is the other one
    (PLAIN.replace("inv", "helper") + ".SUBCKT top A VGND VNB VPB VPWR Y\n"
     "XI0 A VGND VNB VPB VPWR Y helper\nXI1 A VGND VNB VPB VPWR\n.ENDS\n", None, "top"),
    ("\x1b[2J\n" + PLAIN, None, "cell"),
    ("", None, "cell"),
])
def test_cell_name_of_a_refused_file(tmp_path, text, cell, expected):
    assert cdl.cell_name(write(tmp_path, text), cell) == expected


def test_cell_name_of_a_missing_file(tmp_path):
    assert cdl.cell_name(tmp_path / "gone.cdl") == "gone"
