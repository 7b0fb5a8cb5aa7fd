import re
import subprocess
import sys
from pathlib import Path

import pytest

from wardedrows.netlist import NetlistError, read_cdl, spice_of_cdl, spice_ports, spice_transistors

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
GARBLED = CASES / "garbled"


def test_inv_1():
    subckt = read_cdl(CASES / "inv_1.cdl", "inv_1")
    assert subckt.name == "inv_1"
    assert subckt.ports == ["A", "Y", "VDD", "VSS"]
    nmos, pmos = subckt.devices
    assert (nmos.name, nmos.kind, nmos.drain, nmos.gate, nmos.source, nmos.bulk) == \
        ("MN1", "nmos", "Y", "A", "VSS", "VSS")
    assert (nmos.w_um, nmos.l_um, nmos.model) == (0.8, 0.45, "sg13_hv_nmos")
    assert (pmos.kind, pmos.bulk, pmos.w_um, pmos.l_um) == ("pmos", "VDD", 1.6, 0.4)


def test_nand2_1_without_cell_name():
    subckt = read_cdl(CASES / "nand2_1.cdl")
    assert [device.name for device in subckt.devices] == ["MN1", "MN2", "MP1", "MP2"]
    assert subckt.devices[1].drain == "n1"


def test_loose_forms():
    subckt = read_cdl(CASES / "reader" / "forms.cdl", "inv_forms")
    assert subckt.ports == ["A", "Y", "VDD", "VSS"]
    first, second, third = subckt.devices
    assert (first.w_um, first.l_um) == (0.6, 0.45)
    assert (second.drain, second.gate, second.source, second.bulk) == ("Y", "A", "VSS", "VSS")
    assert (second.w_um, second.l_um) == (0.8, 0.45)
    assert (third.model, third.w_um, third.l_um) == ("sg13_hv_pmos", 1.6, 0.4)


def test_picks_named_cell():
    subckt = read_cdl(CASES / "reader" / "two_cells.cdl", "buf_1")
    assert subckt.name == "buf_1"
    assert len(subckt.devices) == 4


def test_several_cells_need_a_name():
    with pytest.raises(NetlistError, match=r"two_cells\.cdl: several subcircuits"):
        read_cdl(CASES / "reader" / "two_cells.cdl")


def test_wrong_cell_name():
    with pytest.raises(NetlistError, match=r"inv_1\.cdl:2: \.SUBCKT inv_1 found where nand2_1"):
        read_cdl(CASES / "inv_1.cdl", "nand2_1")


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match=r"absent\.cdl: cannot read"):
        read_cdl(tmp_path / "absent.cdl")


# GARBLED NETLISTS

@pytest.mark.parametrize("name, line, item", [
    ("unknown_model", 3, r"device MN1: unknown model sg13_lv_nmos"),
    ("missing_w", 3, r"device MP1: W missing"),
    ("missing_l", 2, r"device MN1: L missing"),
    ("multiplier_two", 2, r"device MN1: m=2 is not allowed"),
    ("multiplier_one", 3, r"device MP1: m=1 is not allowed"),
    ("fingers_nf", 2, r"device MN1: nf=2"),
    ("fingers_ng", 3, r"device MP1: ng=2"),
    ("three_terminals", 2, r"device MN1: 3 terminals"),
    ("five_terminals", 3, r"device MP1: 5 terminals"),
    ("missing_ends", 2, r"\.SUBCKT inv_1: \.ENDS missing"),
    ("nmos_bulk", 2, r"device MN1: bulk VDD"),
    ("pmos_bulk", 3, r"device MP1: bulk Y"),
    ("duplicate_device", 5, r"device MP1 defined twice"),
    ("bad_value", 2, r"device MN1: W=0\.8x is not a length"),
    ("resistor", 4, r"R1: unsupported element"),
    ("unknown_parameter", 3, r"device MP1: unknown parameter z1"),
])
def test_garbled(name, line, item):
    with pytest.raises(NetlistError, match=rf"{name}\.cdl:{line}: {item}"):
        read_cdl(GARBLED / f"{name}.cdl")


@pytest.mark.parametrize("name", ["empty", "comments_only"])
def test_empty(name):
    with pytest.raises(NetlistError, match=rf"{name}\.cdl: empty netlist"):
        read_cdl(GARBLED / f"{name}.cdl")


def test_spice_ports_of_one_subcircuit(tmp_path):
    netlist = tmp_path / "two.spice"
    netlist.write_text(".subckt other P Q\nX0 P Q R sub\n.ends\n.SUBCKT pair A Y VDD VSS\nM0 Y A VSS VSS nmos w=1u\n"
                       "X1 Y A VDD\n+ VDD sg13_hv_pmos w=1u\nC0 A n9 1f\n.ENDS\n")
    assert spice_ports(netlist, "pair") == (["A", "Y", "VDD", "VSS"], {"A", "Y", "VDD", "VSS", "N9"})
    with pytest.raises(NetlistError, match="no subcircuit absent"):
        spice_ports(netlist, "absent")
    netlist.write_text(".subckt pair A Y VDD VSS\nL0 A Y 1n\n.ends\n")
    with pytest.raises(NetlistError, match="two.spice: cannot read element 'L0 A Y 1n' of pair"):
        spice_ports(netlist, "pair")


def test_transistors_of_an_rc_extraction_are_on_whole_nets():
    netlist = CASES / "reader" / "nand2_rc.spice"
    assert spice_transistors(netlist, "nand2") == [
        ("N1", "B", "VSS"), ("VDD", "B", "Y"), ("Y", "A", "N1"), ("Y", "A", "VDD")]
    ports, nets = spice_ports(netlist, "nand2")
    assert ports == ["A", "B", "Y", "VDD", "VSS"]
    assert {"A", "B", "Y", "N1", "Y__LABEL2XT0", "N1__A_205_200T0"} <= nets


@pytest.mark.parametrize("resistors, message", [
    ("Rw0 A Y 10\n", "resistors of pair join A and Y"),
    ("Rw0 A__x Y__x 10\n", r"resistors of pair join no named net \(A__X Y__X\)"),
])
def test_resistors_that_join_two_nets_or_none_fail(tmp_path, resistors, message):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(".subckt pair A Y VDD VSS\nX0 Y A__x VSS VSS sg13_hv_nmos w=1u\n" + resistors + ".ends\n")
    with pytest.raises(NetlistError, match=message):
        spice_transistors(netlist, "pair")


# SCHEMATIC FOR NGSPICE

INVERTER = """* inverter
.SUBCKT inv A Y VDD VSS
MN1 Y A VSS VSS sg13_hv_nmos W=0.8u
+ L=0.45u
mp1 Y A VDD VDD sg13_hv_pmos W=1.6u L=0.4u $ wide
.ENDS inv
"""


def test_device_lines_become_x_lines_and_the_rest_is_kept(tmp_path):
    path = tmp_path / "inv.cdl"
    path.write_text(INVERTER)
    lines = spice_of_cdl(path).splitlines(True)
    assert lines[2] == "XMN1 Y A VSS VSS sg13_hv_nmos W=0.8u\n"
    assert lines[4] == "Xmp1 Y A VDD VDD sg13_hv_pmos W=1.6u L=0.4u $ wide\n"
    assert [line for number, line in enumerate(lines) if number not in (2, 4)] == \
        [line for number, line in enumerate(INVERTER.splitlines(True)) if number not in (2, 4)]


def test_the_schematic_reads_as_spice_with_every_device(tmp_path):
    path = tmp_path / "sdffv_1.spice"
    path.write_text(spice_of_cdl(ROOT / "cells" / "sdffv_1.cdl"))
    devices = read_cdl(ROOT / "cells" / "sdffv_1.cdl").devices
    assert len(spice_transistors(path, "sdffv_1")) == len(devices)
    assert spice_ports(path, "sdffv_1")[0] == ["CLK", "D", "SI", "SE", "Q", "VDD", "VSS"]


def test_a_missing_or_garbled_schematic_names_the_file(tmp_path):
    with pytest.raises(NetlistError, match=r"absent\.cdl: cannot read netlist"):
        spice_of_cdl(tmp_path / "absent.cdl")
    with pytest.raises(NetlistError, match=r"missing_ends\.cdl:2: \.SUBCKT inv_1: \.ENDS missing"):
        spice_of_cdl(GARBLED / "missing_ends.cdl")
    binary = tmp_path / "binary.cdl"
    binary.write_bytes(b"\xff\xfe\x00M1")
    with pytest.raises(NetlistError, match=r"binary\.cdl: not a text netlist"):
        spice_of_cdl(binary)


def test_spice_command_writes_nothing_for_a_garbled_schematic(tmp_path):
    out = tmp_path / "out.spice"
    command = [sys.executable, "-m", "wardedrows.netlist", "spice"]
    result = subprocess.run(command + [str(GARBLED / "resistor.cdl"), str(out)], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert "resistor.cdl:4: R1: unsupported element" in result.stderr
    assert not out.exists()
    path = tmp_path / "inv.cdl"
    path.write_text(INVERTER)
    subprocess.run(command + [str(path), str(out)], cwd=ROOT, check=True)
    assert out.read_text() == spice_of_cdl(path)


# WIRE PIECES

RC_CELL = """* two pieces of wire on net n and one on the port
.subckt rc A Y VDD VSS
X0 Y n__p1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u
X1 Y n__p2 VDD VDD sg13_hv_pmos w=1.6u l=0.4u
R0 n__p1 n 29.99
R1 n n__p2 30
R2 A__p3 A 1.5
X2 n A__p3 VSS VSS sg13_hv_nmos w=0.8u l=0.45u
C0 n__p1 VSS 1f
C1 n n__p1 2f
.ends
"""


def test_short_wires_joins_pieces_under_the_limit(tmp_path):
    from wardedrows.netlist import short_wires, spice_subckt
    source = tmp_path / "rc.spice"
    source.write_text(RC_CELL)
    out = tmp_path / "out.spice"
    assert short_wires(source, "rc", 30, out) == 2
    ports, elements = spice_subckt(out, "rc")
    assert ports == ["A", "Y", "VDD", "VSS"]
    text = "\n".join(elements)
    assert "p1" not in text and "p3" not in text
    assert re.search(r"^Rw\d+ n n__w\d 30$", text, re.MULTILINE)      # at the limit it stays
    assert "X2 n A VSS VSS" in text                                  # the port keeps its name
    assert re.search(r"^Cw0 VSS n 1.000000e-15$", text, re.MULTILINE)
    assert len([line for line in elements if line.startswith("C")]) == 1   # C1 lies within net n


def test_short_wires_keeps_the_net_name_in_either_order(tmp_path):
    from wardedrows.netlist import short_wires, spice_subckt
    for line in ("R0 n__p1 n 1", "R0 n n__p1 1"):
        source = tmp_path / "rc.spice"
        source.write_text(RC_CELL.replace("R0 n__p1 n 29.99", line))
        short_wires(source, "rc", 30, tmp_path / "out.spice")
        assert "X0 Y n VSS VSS" in "\n".join(spice_subckt(tmp_path / "out.spice", "rc")[1])


@pytest.mark.parametrize("line, bad, kind", [
    ("R0 n__p1 n 29.99", "R0 n__p1 n", "resistor"), ("R0 n__p1 n 29.99", "R0 n__p1 n many", "resistor"),
    ("C0 n__p1 VSS 1f", "C0 n__p1 VSS", "capacitor"), ("C0 n__p1 VSS 1f", "C0 n__p1 VSS big", "capacitor")])
def test_short_wires_fails_on_a_garbled_wire_element(tmp_path, line, bad, kind):
    from wardedrows.netlist import NetlistError, short_wires
    source = tmp_path / "rc.spice"
    source.write_text(RC_CELL.replace(line, bad))
    with pytest.raises(NetlistError, match=f"{source}: cannot read {kind} '{bad}' of rc"):
        short_wires(source, "rc", 30, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


# Two extractions of one layout: the pieces of net n are named and listed in another order, and
# the capacitance of n hangs on the other terminal piece.
TWO_PIECES = """.subckt rc A Y VDD VSS
X0 Y n__p1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u
X1 Y n__p2 VDD VDD sg13_hv_pmos w=1.6u l=0.4u
R0 n n__p1 40
R1 n n__p2 50
X2 n A VSS VSS sg13_hv_nmos w=0.8u l=0.45u
C0 n__p1 VSS 1f
C1 n__p1 Y 0.5f
C2 Y VSS 2f
.ends
"""
TWO_PIECES_AGAIN = """.subckt rc A Y VDD VSS
C9 VSS Y 2f
C4 Y n__t0 0.5f
C3 n__t0 VSS 1f
R5 n__t0 n 50
R6 n__t7 n 40
X2 n A VSS VSS sg13_hv_nmos w=0.8u l=0.45u
X1 Y n__t0 VDD VDD sg13_hv_pmos w=1.6u l=0.4u
X0 Y n__t7 VSS VSS sg13_hv_nmos w=0.8u l=0.45u
.ends
"""


def test_two_extractions_of_one_layout_give_one_text(tmp_path):
    from wardedrows.netlist import short_wires
    texts = []
    for number, netlist in enumerate((TWO_PIECES, TWO_PIECES_AGAIN)):
        source = tmp_path / f"rc{number}.spice"
        source.write_text(netlist)
        short_wires(source, "rc", 30, tmp_path / f"out{number}.spice")
        texts.append((tmp_path / f"out{number}.spice").read_text().split("\n", 1)[1])
    assert texts[0] == texts[1]
    assert "X0 Y n__w0 VSS VSS" in texts[0] and "X1 Y n__w1 VDD VDD" in texts[0]
    assert "R0" not in texts[0] and "R5" not in texts[0]


def test_capacitors_of_a_net_are_summed_on_its_own_node(tmp_path):
    from wardedrows.netlist import lumped_capacitors, spice_subckt
    source = tmp_path / "rc.spice"
    source.write_text(TWO_PIECES.replace("C2 Y VSS 2f", "C2 n VSS 0.25f\nC3 VSS n__p2 0.125f\nC4 n__p1 n__p2 9f"))
    lines = lumped_capacitors(source, "rc", *spice_subckt(source, "rc"))
    capacitors = sorted(line for line in lines if line.startswith("C"))
    assert capacitors == ["C0 n VSS 1.375000e-15", "C1 n Y 5.000000e-16"]   # 1 + 0.25 + 0.125 fF


def test_a_piece_may_not_take_a_port_name(tmp_path):
    from wardedrows.netlist import NetlistError, short_wires
    source = tmp_path / "rc.spice"
    source.write_text(TWO_PIECES.replace(".subckt rc A", ".subckt rc n__w0 A").replace("C2 Y VSS", "C2 n__w0 VSS"))
    with pytest.raises(NetlistError, match=f"{source}: piece n__p1 of rc would take the name of net n__w0"):
        short_wires(source, "rc", 30, tmp_path / "out.spice")


def test_the_bench_takes_a_netlist_without_resistors_as_it_is(tmp_path):
    from wardedrows.bench import simulated
    source = tmp_path / "rc.spice"
    source.write_text("\n".join(line for line in RC_CELL.splitlines() if not line.startswith("R")) + "\n")
    assert simulated(source, "rc", tmp_path) == source
    source.write_text(RC_CELL)
    assert simulated(source, "rc", tmp_path) == tmp_path / "rc.wires.spice"


def test_nets_that_differ_in_case_only_fail(tmp_path):
    from wardedrows.netlist import NetlistError, short_wires
    source = tmp_path / "rc.spice"
    source.write_text(TWO_PIECES.replace("X2 n A VSS", "X2 n a VSS"))
    with pytest.raises(NetlistError, match=f"{source}: nets A and a of rc differ in case only"):
        short_wires(source, "rc", 30, tmp_path / "out.spice")
