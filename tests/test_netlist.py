import os
import re
from pathlib import Path

import pytest

from sudyn.netlist import Device, Instance, NetlistError, Subckt, flatten, parse_number, read_cell, read_netlist

CASES = Path(__file__).parent / "cases" / "netlist"


def case(name):
    return CASES / name


def sizes(subckt):
    return sorted((device.kind, device.w, device.l, device.ng) for device in subckt.devices)


# KIT LIBRARY

@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    library = Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    paths = {"cdl": library / "cdl" / "sg13g2_stdcell.cdl", "spice": library / "spice" / "sg13g2_stdcell.spice"}
    for path in paths.values():
        assert path.is_file(), f"{path} is missing"
    return paths


@pytest.fixture(scope="module")
def kit_netlists(kit):
    return {form: read_netlist(path, skip_unsupported=True) for form, path in kit.items()}


def test_kit_reads_with_only_the_antenna_cell_left_out(kit_netlists):
    cdl, spice = kit_netlists["cdl"], kit_netlists["spice"]
    assert set(cdl.skipped) == set(spice.skipped) == {"sg13g2_antennanp"}
    assert set(cdl) == set(spice)
    assert len(cdl) == 83


@pytest.mark.parametrize("form, head", [("cdl", "DD1 "), ("spice", "XD1 ")])
def test_kit_antenna_diode_is_refused_by_default(kit, form, head):
    lines = kit[form].read_text().splitlines()
    number = next(index for index, text in enumerate(lines, start=1) if text.startswith(head))
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(kit[form]))}:{number}: "):
        read_netlist(kit[form])


@pytest.mark.parametrize("name, count", [("sg13g2_nor2_1", 4), ("sg13g2_dfrbp_1", 34)])
def test_kit_cdl_and_spice_agree(kit_netlists, name, count):
    cdl, spice = kit_netlists["cdl"][name], kit_netlists["spice"][name]
    assert len(cdl.devices) == len(spice.devices) == count
    assert sizes(cdl) == sizes(spice)
    assert cdl.ports == spice.ports
    assert {device.name[0] for device in cdl.devices} == {"M"}
    assert {device.name[0] for device in spice.devices} == {"X"}


def test_kit_every_cell_agrees(kit_netlists):
    cdl, spice = kit_netlists["cdl"], kit_netlists["spice"]
    assert [name for name in cdl if sizes(cdl[name]) != sizes(spice[name])] == []


def test_kit_nor2_devices(kit):
    nor2 = read_cell(kit["cdl"], "SG13G2_NOR2_1", skip_unsupported=True)
    assert nor2.name == "sg13g2_nor2_1"
    assert nor2.ports == ["Y", "A", "B", "VDD", "VSS"]
    first = nor2.devices[0]
    assert first == Device("MN0", "nmos", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.74, 0.13, 1, first.line)
    assert sizes(nor2) == [("nmos", 0.74, 0.13, 1)] * 2 + [("pmos", 1.12, 0.13, 1)] * 2


# HAND CASES

def test_hand_cell_reads():
    netlist = read_netlist(case("and2.cdl"))
    assert list(netlist) == ["inv", "nand2", "tielo", "and2", "top"]
    assert netlist.globals == ["VDD", "VSS"]

    inv = netlist["inv"]
    assert [device.name for device in inv.devices] == ["MN0", "XM1"]
    assert [(device.kind, device.w, device.l, device.ng, device.line) for device in inv.devices] == [
        ("nmos", 0.5, 0.13, 1, 5), ("pmos", 0.74, 0.13, 1, 6)]

    nand2 = netlist["nand2"]
    assert sizes(nand2) == [("nmos", 0.64, 0.13, 1)] * 2 + [("pmos", 1.12, 0.13, 2)] * 2
    assert nand2.devices[3].model == "SG13_LV_PMOS"
    assert nand2.nets() == {"A", "B", "Y", "VDD", "VSS", "mid"}

    and2 = netlist["and2"]
    assert [(instance.name, instance.cell, instance.nets, instance.line) for instance in and2.instances] == [
        ("Xnand", "nand2", ("A", "B", "nout", "VDD", "VSS"), 24),
        ("Xinv", "inv", ("nout", "Y", "VDD", "VSS"), 25)]


def test_m1_is_accepted_on_m_and_x_lines():
    path = case("and2.cdl")
    lines = path.read_text().splitlines()
    inv = read_netlist(path)["inv"]
    assert [device.name for device in inv.devices] == ["MN0", "XM1"]
    for device in inv.devices:
        statement = " ".join(lines[device.line - 1:device.line + 1])
        assert "m=1" in statement.split()


def test_includes_are_recorded_and_not_followed():
    netlist = read_netlist(case("include.cdl"))
    assert netlist.includes == ["nokit_cells.cdl"]
    assert list(netlist) == ["inv"]


def test_flatten_names_inner_nets_and_devices():
    netlist = read_netlist(case("and2.cdl"))
    flat = flatten(netlist, "AND2")
    assert flat.name == "and2" and flat.instances == []
    assert flat.ports == ["A", "B", "Y", "VDD", "VSS"]
    assert flat.nets() == {"A", "B", "Y", "VDD", "VSS", "nout", "Xnand_mid"}
    terminals = {device.name: (device.drain, device.gate, device.source, device.bulk) for device in flat.devices}
    assert terminals == {
        "Xnand_MN0": ("nout", "A", "Xnand_mid", "VSS"),
        "Xnand_MN1": ("Xnand_mid", "B", "VSS", "VSS"),
        "Xnand_MP0": ("nout", "A", "VDD", "VDD"),
        "Xnand_MP1": ("nout", "B", "VDD", "VDD"),
        "Xinv_MN0": ("Y", "nout", "VSS", "VSS"),
        "Xinv_XM1": ("Y", "nout", "VDD", "VDD"),
    }


def test_flatten_two_levels_keeps_global_rails():
    flat = flatten(read_netlist(case("and2.cdl")), "top")
    terminals = {device.name: (device.drain, device.gate, device.source, device.bulk) for device in flat.devices}
    assert terminals["Xtie_MN0"] == ("lo", "Xtie_net", "VSS", "VSS")
    assert terminals["Xtie_MP0"] == ("Xtie_net", "Xtie_net", "VDD", "VDD")
    assert terminals["Xand_Xnand_MN0"] == ("Xand_nout", "A", "Xand_Xnand_mid", "VSS")
    assert terminals["Xand_Xnand_MN1"] == ("Xand_Xnand_mid", "lo", "VSS", "VSS")
    assert len(flat.devices) == 8


def test_flatten_without_globals_prefixes_inner_rails():
    netlist = read_netlist(case("and2.cdl"))
    plain = dict(netlist)
    flat = flatten(plain, "top")
    tie = {device.name: device for device in flat.devices}["Xtie_MN0"]
    assert (tie.gate, tie.source) == ("Xtie_net", "Xtie_VSS")


def test_flatten_refuses_clashing_names():
    netlist = read_netlist(case("flatten_clash.cdl"))
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(case('flatten_clash.cdl')))}:8: .*X1_mid"):
        flatten(netlist, "top")


def test_flatten_unknown_cell():
    with pytest.raises(NetlistError, match=r":0: no .SUBCKT nokit"):
        flatten(read_netlist(case("and2.cdl")), "nokit")


def test_flatten_hand_built_cycle():
    loop = Subckt("a", ["x"], [], [Instance("X1", "A", ("x",), 2)], "hand.cdl", 1)
    with pytest.raises(NetlistError, match=r"^hand\.cdl:2: X1: a would contain itself"):
        flatten({"a": loop}, "a")


def test_read_cell_picks_named_or_only_top():
    assert read_cell(case("and2.cdl")).name == "top"
    assert read_cell(case("and2.cdl"), "Nand2").name == "nand2"
    assert read_cell(case("widths.cdl"), "metres").name == "metres"
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(case('and2.cdl')))}:0: "):
        read_cell(case("and2.cdl"), "nand3")


def test_read_cell_refuses_a_choice_of_tops():
    path = case("widths.cdl")
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(path))}:0: 2 subcircuits could be the cell: "
                                           rf"suffix \(line 1\), metres \(line 7\)"):
        read_cell(path)


def test_widths_in_suffix_and_metres_agree():
    netlist = read_netlist(case("widths.cdl"))
    for subckt in netlist.values():
        assert {(device.w, device.l) for device in subckt.devices} == {(0.5, 0.13)}


def test_unsupported_cells_are_left_out_on_request():
    netlist = read_netlist(case("foreign.cdl"), skip_unsupported=True)
    assert list(netlist) == ["inv"]
    assert netlist.skipped["diode"].startswith(f"{case('foreign.cdl')}:2: ")
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(case('foreign.cdl')))}:2: "):
        read_netlist(case("foreign.cdl"))


def test_instance_of_left_out_cell_is_refused():
    path = case("foreign_used.spice")
    where = re.escape(str(path))
    with pytest.raises(NetlistError, match=rf"^{where}:6: X1: diode was left out"):
        read_netlist(path, skip_unsupported=True)
    with pytest.raises(NetlistError, match=rf"^{where}:2: XD1: unknown device model dantenna"):
        read_netlist(path)


@pytest.mark.parametrize("text, value", [
    ("0.5u", 0.5e-6), ("5e-07", 5e-7), ("500n", 5e-7), ("500N", 5e-7), ("0.13U", 0.13e-6),
    ("1p", 1e-12), ("2f", 2e-15), ("3m", 3e-3), ("3M", 3e-3), ("4k", 4e3), ("1meg", 1e6), ("1MEG", 1e6),
    ("1.", 1.0), (".5", 0.5), ("-2", -2.0), ("1.5e+3", 1500.0),
])
def test_numbers(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "0.5um", "1e", "1x", "1g", "1mil", "1e-6u6", "nan", "inf", "1,5"])
def test_bad_numbers(text):
    with pytest.raises(ValueError):
        parse_number(text)


# FAULTS

FAULTS = [
    ("too_few_nodes.cdl", 2, "expected four nodes and a model"),
    ("no_model.cdl", 3, "expected four nodes and a model"),
    ("parameter_order.cdl", 2, "VSS follows the parameters"),
    ("bare_call.cdl", 2, "no subcircuit or model"),
    ("hv_model.cdl", 2, "unknown device model sg13_hv_nmos"),
    ("hv_x_device.spice", 3, "unknown device model sg13_hv_pmos"),
    ("resistor.cdl", 3, "unknown device R1"),
    ("capacitor.cdl", 2, "unknown device C1"),
    ("unknown_parameter.cdl", 2, "unknown parameter sa"),
    ("duplicate_parameter.cdl", 2, "parameter W is given twice"),
    ("bad_number.cdl", 2, "bad number w=0.5um"),
    ("bad_ignored_number.spice", 2, "bad number ad=big"),
    ("m2_m_line.cdl", 2, "m=2 is not accepted"),
    ("m2_x_device.spice", 3, "m=2 is not accepted"),
    ("m0.cdl", 2, "m=0 is not accepted"),
    ("m1p5.cdl", 2, "m=1.5 is not accepted"),
    ("ng0.cdl", 2, "ng=0 is not a positive integer"),
    ("ng_fraction.cdl", 2, "ng=1.5 is not a positive integer"),
    ("no_width.cdl", 2, "w is missing"),
    ("zero_width.cdl", 2, "w must be positive"),
    ("own_m1.cdl", 8, "parameters on an instance of inv"),
    ("own_m2_later.cdl", 3, "parameters on an instance of inv"),
    ("own_parameter.cdl", 8, "parameters on an instance of inv"),
    ("unknown_subckt.cdl", 2, "unknown subcircuit inv"),
    ("port_count.cdl", 7, "3 nets for the 4 ports of inv"),
    ("duplicate_subckt.cdl", 5, "duplicate .SUBCKT INV, first defined on line 1"),
    ("duplicate_device.cdl", 4, "duplicate name mn0, first used on line 2"),
    ("duplicate_instance.cdl", 7, "duplicate name X1, first used on line 6"),
    ("duplicate_port.cdl", 1, "port A is listed twice"),
    ("case_nets.cdl", 3, "net vdd differs from net VDD only in case"),
    ("ends_alone.cdl", 4, ".ENDS without .SUBCKT"),
    ("ends_name.cdl", 3, "does not close .SUBCKT inv"),
    ("unterminated.cdl", 5, ".SUBCKT buf has no .ENDS"),
    ("outside.cdl", 2, "MN0 is outside any .SUBCKT"),
    ("outside_after.cdl", 4, "X1 is outside any .SUBCKT"),
    ("param_inside.cdl", 2, ".PARAM is not accepted inside .SUBCKT inv"),
    ("global_inside.cdl", 2, ".GLOBAL is not accepted inside .SUBCKT inv"),
    ("nested_subckt.cdl", 3, ".SUBCKT is not accepted inside .SUBCKT inv"),
    ("param_top.cdl", 1, ".PARAM is not accepted"),
    ("subckt_parameters.cdl", 1, "parameters on .SUBCKT inv"),
    ("after_end.cdl", 5, "follows .END on line 4"),
    ("dollar_comment.cdl", 2, "comments are not accepted"),
    ("semicolon_comment.cdl", 2, "comments are not accepted"),
    ("orphan_continuation.cdl", 2, "continuation line"),
    ("recursion.cdl", 6, "ring would contain itself"),
    ("empty.cdl", 0, "no usable .SUBCKT"),
]


@pytest.mark.parametrize("name, line, message", FAULTS, ids=[fault[0] for fault in FAULTS])
def test_fault(name, line, message):
    path = case(name)
    with pytest.raises(NetlistError) as caught:
        read_netlist(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert message in str(caught.value)


def test_every_fault_case_is_listed():
    good = {"and2.cdl", "widths.cdl", "include.cdl", "flatten_clash.cdl", "foreign.cdl", "foreign_used.spice"}
    # read here, and refused or built by the build command in test_cli.py
    good |= {f"{name}.{suffix}" for name in ("two_cells", "narrow_finger", "port_mismatch", "hier_and2")
             for suffix in ("cdl", "v")}
    listed = {fault[0] for fault in FAULTS}
    assert {path.name for path in CASES.iterdir()} == good | listed


def test_fault_is_a_value_error():
    assert issubclass(NetlistError, ValueError)


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_netlist(case("nokit.cdl"))


def test_non_utf8_file_fails(tmp_path):
    path = tmp_path / "latin.cdl"
    path.write_bytes(b".SUBCKT inv A\n* r\xe9sistance\n.ENDS\n")
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(path))}:2: "):
        read_netlist(path)
