import re
import shutil
import struct
import subprocess
import zlib
from pathlib import Path

import gdstk
import pytest

from sudyn.characterize import views
from sudyn.characterize.setup import load_toml
from sudyn.characterize.views import Table, ViewError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "views"
CELLS = ["sudyn_eccd_case2", "sudyn_sfld_case2", "sudyn_dom_case1", "sudyn_eccd_caseref"]
MODELS = sorted(path.stem for path in (ROOT / "cells").glob("*.v"))
DOMINO_MODELS = [name for name in MODELS if name != "sudyn_eccd_ref"]
TYPICAL = (CASES / "sudyn_typ_case.lib").read_text()


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the path"
    return path


def specify_lines(text):
    block = re.search(r"^  specify\n(.*?)^  endspecify\n", text, re.S | re.M)
    return block.group(1).splitlines() if block else []


def compile_verilog(*files, options=()):
    done = subprocess.run([tool("iverilog"), *options, "-o", "/dev/null", *map(str, files)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def tiny_gds(folder, name, label=None):
    library = gdstk.Library()
    cell = library.new_cell(name)
    cell.add(gdstk.rectangle((0, 0), (1.2, 3.78), layer=189, datatype=4))
    cell.add(gdstk.rectangle((0.2, 0.4), (0.6, 3.2), layer=8, datatype=0))
    cell.add(gdstk.rectangle((0.7, 0.4), (0.85, 3.2), layer=5, datatype=0))
    if label:
        cell.add(gdstk.Label(label, (0.4, 1.8), layer=8, texttype=25))
    path = Path(folder) / f"{name}.gds"
    library.write_gds(path)
    return path


def edited(tmp_path, edits, source=TYPICAL, name="sudyn_typ_case.lib"):
    """A copy of the typical case with each (old, new) made once, every old found."""
    text = source
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


def cell_text(name, source=TYPICAL):
    start = source.index(f"  cell ({name}) {{")
    end = source.index("\n  cell (", start + 1) if "\n  cell (" in source[start + 1:] else len(source)
    return start, end


def in_cell(name, old, new, source=TYPICAL):
    """The typical case with old replaced once inside the group of one cell."""
    start, end = cell_text(name, source)
    group = source[start:end]
    assert old in group, old
    return source[:start] + group.replace(old, new, 1) + source[end:]


def png_rows(path):
    """Rows of an 8-bit RGB or indexed PNG as lists of (r, g, b)."""
    data = Path(path).read_bytes()
    offset, compressed, palette = 8, b"", None
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"IHDR":
            width, height, depth, colour, _, _, interlace = struct.unpack(">IIBBBBB", body)
        elif kind == b"PLTE":
            palette = [tuple(body[i:i + 3]) for i in range(0, len(body), 3)]
        elif kind == b"IDAT":
            compressed += body
        offset += 12 + length
    if colour == 3:
        # the indexed pictures are written unfiltered
        assert (depth, interlace) == (8, 0) and palette
        raw = zlib.decompress(compressed)
        lines = [raw[y * (width + 1):(y + 1) * (width + 1)] for y in range(height)]
        assert all(line[0] == 0 for line in lines)
        return [[palette[index] for index in line[1:]] for line in lines]
    assert (depth, colour, interlace) == (8, 2, 0)
    raw, stride = zlib.decompress(compressed), width * 3
    rows, previous = [], bytearray(stride)
    for y in range(height):
        kind, line = raw[y * (stride + 1)], raw[y * (stride + 1) + 1:(y + 1) * (stride + 1)]
        row = bytearray(stride)
        for x in range(stride):
            left = row[x - 3] if x >= 3 else 0
            up, corner = previous[x], previous[x - 3] if x >= 3 else 0
            if kind == 4:
                guess = left + up - corner
                near = min((abs(guess - left), 0, left), (abs(guess - up), 1, up), (abs(guess - corner), 2, corner))[2]
            else:
                near = (0, left, up, (left + up) // 2)[kind]
            row[x] = (line[x] + near) & 0xFF
        rows.append([tuple(row[x:x + 3]) for x in range(0, stride, 3)])
        previous = row
    return rows


@pytest.fixture(scope="module")
def typical():
    return views.read_library(CASES / "sudyn_typ_case.lib")


@pytest.fixture(scope="module")
def slow():
    return views.read_library(CASES / "sudyn_slow_case.lib")


# REFERENCE POINT

def test_reference_point_is_the_characterisers():
    assert (views.REFERENCE_SLEW, views.REFERENCE_LOAD) == (0.06, 0.005)


def test_lookup_takes_slew_and_load_from_their_own_axes():
    arcs = views.read_library(CASES / "lookup.lib").cells["lookup_case"].pins["Y"].arcs
    # 0.06 ns is the third slew and 0.005 pF the second load, and every value differs
    assert arcs["A"].tables["cell_rise"].reference() == 1.32
    assert arcs["B"].tables["cell_rise"].reference() == 2.32


def test_lookup_of_a_table_over_slew_alone():
    assert Table([0.02, 0.06, 0.15], [], [1.0, 2.0, 3.0]).reference() == 2.0


@pytest.mark.parametrize("slew, found", [(0.06 * (1 + 0.5e-6), True), (0.06 * (1 + 2e-6), False),
                                         (0.06 * (1 - 2e-6), False)])
def test_lookup_tolerance(slew, found):
    table = Table([0.02, slew], [0.001, 0.005], [1.0, 2.0, 3.0, 4.0])
    if found:
        assert table.reference() == 4.0
    else:
        with pytest.raises(ViewError, match="no input transition of 0.06"):
            table.reference()


def test_lookup_refuses_a_missing_load():
    with pytest.raises(ViewError, match="no load of 0.005"):
        Table([0.02, 0.06], [0.001, 0.015], [1.0, 2.0, 3.0, 4.0]).reference()


# LIBERTY

def test_garbled_liberty_fails():
    with pytest.raises(ViewError, match="garbled.lib: not a Liberty file"):
        views.read_library(CASES / "garbled.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ViewError, match="absent.lib"):
        views.read_library(tmp_path / "absent.lib")


SETUP_VALUES = 'values ("-0.261, -0.251", "-0.241, -0.231");'


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.311, 0.312", "0.321, 0.322");', 'values ("0.311, 0.312", "0.321");', "not 2 rows of 2"),
    ('values ("0.311, 0.312", "0.321, 0.322");', 'values ("0.311, 0.312", "0.321, x");', "cannot read"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ("cell_leakage_power : 90;", "", "no cell_leakage_power"),
    ("timing_sense : positive_unate;\n        timing_type : combinational;\n        cell_rise (delay_template) {\n"
     '          values ("0.251',
     "timing_sense : rising;\n        timing_type : combinational;\n        cell_rise (delay_template) {\n"
     '          values ("0.251', "timing_sense 'rising'"),
    ("cell_rise (delay_template) {\n          values (\"0.331", "cell_rise (nokit_template) {\n          values (\"0.331",
     "unknown template 'nokit_template'"),
    # constraints
    (SETUP_VALUES, "", "setup_rising to CLK fall_constraint: no values"),
    (SETUP_VALUES, 'values ("-0.261, -0.251");', "values are not 2 rows of 2"),
    (SETUP_VALUES, 'values ("-0.261, -0.251", "-0.241, late");', "cannot read"),
    ("fall_constraint (constraint_template) {", "fall_constraint (delay_template) {",
     "not constrained_pin_transition and related_pin_transition"),
    ("fall_constraint (constraint_template) {", "setup_constraint (constraint_template) {",
     "unexpected setup_constraint"),
    ("timing_type : setup_rising;", "timing_type : combinational;", "'combinational' to CLK is not a setup or hold"),
    ("timing_type : setup_rising;", "timing_type : recovery_rising;", "'recovery_rising' to CLK is not a setup"),
    ('        related_pin : "CLK";\n        timing_type : setup_rising;',
     '        related_pin : "Y";\n        timing_type : setup_rising;',
     "setup_rising to Y, which is not another input"),
    ('        related_pin : "CLK";\n        timing_type : setup_rising;',
     '        related_pin : "CLK A1";\n        timing_type : setup_rising;', "needs one related_pin"),
    # conditions
    ('when : "CLK&A1";', 'when : "CLK&A9";', "pin A0 internal_power: when 'CLK&A9' names A9, which is not an input"),
    ('when : "CLK&A1";', 'when : "CLK&Y";', "names Y, which is not an input pin"),
    ('when : "A0|A1";', 'when : "A0|";', "when 'A0|' ends early"),
    ('when : "A0|A1";', 'when : "A0+A1";', "cannot read '\\+' in when 'A0\\+A1'"),
    ('when : "A0|A1";', 'when : "(A0|A1";', "ends early"),
    ('when : "A0|A1";', 'when : "(A0|A1))";', "cannot read '\\)'"),
    ('when : "CLK&A0&!A1";', 'when : "CLK&A0&!A3";', "leakage_power: when 'CLK&A0&!A3' names A3"),
    ('when : "CLK&!A1";', 'when : "CLK&!B1";', "internal_power from A0: when 'CLK&!B1' names B1"),
    # energies
    ('        rise_power (pin_energy_template) { values ("0.0005, 0.0006"); }\n', "",
     "pin A0 internal_power: internal_power with neither rise_power nor fall_power"),
    ('        fall_power (pin_energy_template) { values ("0.0031, 0.0032"); }',
     '        rise_power (pin_energy_template) { values ("0.0031, 0.0032"); }', "two rise_power tables"),
    ('        related_pin : "A1";\n        when : "CLK&!A0";', '        when : "CLK&!A0";',
     "internal_power with no related_pin"),
    ('        related_pin : "A1";\n        when : "CLK&!A0";', '        related_pin : "A0";\n        when : "CLK&!A0";',
     "two rise_power tables"),
])
def test_broken_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(ViewError, match=message):
        views.read_library(edited(tmp_path, [(old, new)]))


def test_two_constraint_tables_of_one_check_fail(tmp_path):
    twice = '''      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
    pin (A1) {'''
    path = edited(tmp_path, [("    }\n    pin (A1) {", twice)])
    with pytest.raises(ViewError, match="pin A0 setup_rising to CLK: two fall_constraint tables"):
        views.read_library(path)


def test_liberty_reads_every_arc(typical):
    cell = typical.cells["sudyn_eccd_case2"]
    arcs = cell.pins["Y"].arcs
    assert {pin: arc.edges for pin, arc in arcs.items()} == {"CLK": ["fall"], "A0": ["rise"], "A1": ["rise"]}
    assert arcs["CLK"].energy["fall"].reference() == 0.0182
    assert arcs["CLK"].when == {"fall": "A0|A1"} and arcs["A1"].when == {"rise": "CLK&!A0"}
    assert cell.pins["CLK"].when == {"rise": "!A0&!A1", "fall": "!A0&!A1"}
    assert cell.pins["A0"].energy.keys() == {"rise"} and cell.pins["A0"].when == {"rise": "CLK&A1"}
    assert "VBIAS" not in arcs and not cell.pins["VBIAS"].checks


def test_liberty_reads_constraints_by_data_and_clock_transition(typical):
    [check] = typical.cells["sudyn_eccd_case2"].pins["A0"].checks
    assert (check.clock, check.kind, check.edge) == ("CLK", "setup_rising", "fall")
    assert (check.at(0.02, 1), check.at(1, 0.02)) == (-0.251, -0.241)
    assert check.extremes() == [(0.02, 0.02), (0.02, 1), (1, 0.02), (1, 1)]
    kinds = [(c.kind, c.edge) for c in typical.cells["sudyn_sfld_case2"].pins["A1"].checks]
    assert kinds == [("setup_rising", "fall"), ("setup_falling", "fall"), ("hold_rising", "rise")]


def test_constraint_template_over_the_clock_first_is_turned(tmp_path):
    swapped = TYPICAL.replace("    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"
                              '    index_1 ("0.02, 1");\n    index_2 ("0.02, 1");',
                              "    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;\n"
                              '    index_1 ("0.02, 1");\n    index_2 ("0.02, 0.5");')
    path = edited(tmp_path, [('          index_1 ("0.02, 1");\n          index_2 ("0.02, 1");\n', "")], swapped)
    [check] = views.read_library(path).cells["sudyn_eccd_case2"].pins["A0"].checks
    # rows run over the clock now, so -0.251 is the clock's second point at the data's first
    assert (check.data_slews, check.clock_slews) == ([0.02, 0.5], [0.02, 1])
    assert (check.at(0.02, 1), check.at(0.5, 0.02)) == (-0.241, -0.251)


@pytest.mark.parametrize("when, count", [("CLK&(A0|A1)", 3), ("!A0&A1|CLK", 5), ("!(A0|A1)", 2), ("", 8),
                                         ("CLK&!CLK", 0)])
def test_conditions_over_the_pins(when, count):
    assert len(views.states_of(when, ["CLK", "A0", "A1"], "case")) == count


# VERILOG

def test_view_of_an_eccd_cell(typical):
    name, text = views.verilog_view(typical, CASES / "sudyn_eccd_case2.v")
    lines = text.splitlines()
    assert name == "sudyn_eccd_case2"
    assert lines[0].startswith("// Generated by python3 -m sudyn.characterize.views from ")
    assert "sudyn_typ_case.lib" in lines[0] and "sudyn_eccd_case2.v" in lines[0]
    assert lines[1] == "`timescale 1ns/1ps"
    # every setup time is negative, so no check is written
    assert specify_lines(text) == ["    (CLK +=> Y) = 0.122;",
                                   "    (A0 +=> Y) = 0.322;",
                                   "    (A1 +=> Y) = 0.342;"]
    assert text.index("endspecify") < text.index("endmodule")
    assert "Every input is low whenever CLK is low." in text


def test_view_of_a_footless_cell_with_checks(typical):
    _, text = views.verilog_view(typical, CASES / "sudyn_sfld_case2.v")
    assert specify_lines(text) == ["    (CLK +=> Y) = 0.152;",
                                   "    (A0 +=> Y) = 0.182;",
                                   "    (A1 +=> Y) = 0.184;",
                                   "    $setup(negedge A0, posedge CLK, 0.041);",
                                   "    $setup(negedge A1, posedge CLK, 0.041);"]


def test_view_of_a_one_input_cell(typical):
    _, text = views.verilog_view(typical, CASES / "sudyn_dom_case1.v")
    assert specify_lines(text) == ["    (CLK +=> Y) = 0.142;", "    (A0 +=> Y) = 0.262;"]


HOLD_A0 = 'values ("-0.012, -0.011", "-0.014, -0.013");'


@pytest.mark.parametrize("values, line", [
    ('values ("-0.012, 0", "-0.014, -0.013");', "    $hold(posedge CLK, posedge A0, 0.0);"),
    ('values ("-0.012, -0", "-0.014, -0.013");', "    $hold(posedge CLK, posedge A0, 0.0);"),
    ('values ("-0.012, -0.001", "-0.014, -0.013");', None),
    ('values ("0.0075, -0.011", "-0.014, 0.002");', "    $hold(posedge CLK, posedge A0, 0.0075);"),
    ('values ("-0.012, 0.002", "-0.014, 0.0075");', "    $hold(posedge CLK, posedge A0, 0.0075);"),
    ('values ("-0.012, 0.1234567", "-0.014, -0.013");', "    $hold(posedge CLK, posedge A0, 0.1234567);"),
])
def test_view_writes_a_check_only_with_a_limit_of_zero_or_more(tmp_path, values, line):
    library = views.read_library(edited(tmp_path, [], in_cell("sudyn_sfld_case2", HOLD_A0, values)))
    holds = [entry for entry in specify_lines(views.verilog_view(library, CASES / "sudyn_sfld_case2.v")[1])
             if entry.startswith("    $hold")]
    assert holds == ([line] if line else [])


def test_view_of_the_reference_has_no_specify(typical):
    _, text = views.verilog_view(typical, CASES / "sudyn_eccd_caseref.v")
    model = (CASES / "sudyn_eccd_caseref.v").read_text()
    assert "specify" not in text
    assert text.splitlines()[2:] == model.splitlines()


def test_liberty_lacking_a_cell_of_the_model_fails():
    lacking = views.read_library(CASES / "lacking.lib")
    with pytest.raises(ViewError, match="no cell sudyn_dom_case1"):
        views.verilog_view(lacking, CASES / "sudyn_dom_case1.v")


@pytest.mark.parametrize("edits, message", [
    ([("(Y, CLK, A0, A1\n", "(Y, CLK, A0, A1, A2\n"), ("input CLK, A0, A1;", "input CLK, A0, A1, A2;")],
     "differ from the pins"),
    ([("assign Y = CLK & (A0 | A1);", "assign Y = CLK & A0;")], "the Liberty has"),
    ([("endmodule", "  specify\n  endspecify\nendmodule")], "already has"),
])
def test_model_that_disagrees_with_the_liberty_fails(tmp_path, typical, edits, message):
    text = (CASES / "sudyn_sfld_case2.v").read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    model = tmp_path / "sudyn_sfld_case2.v"
    model.write_text(text)
    with pytest.raises(ViewError, match=message):
        views.verilog_view(typical, model)


def test_views_compile(tmp_path, typical):
    for name in CELLS:
        path = tmp_path / f"{name}.v"
        path.write_text(views.verilog_view(typical, CASES / f"{name}.v")[1])
        compile_verilog(path)
        compile_verilog(path, options=("-gspecify", "-DUSE_POWER_PINS"))


def test_view_delays_in_simulation(tmp_path, typical):
    view = tmp_path / "sudyn_eccd_case2.v"
    view.write_text(views.verilog_view(typical, CASES / "sudyn_eccd_case2.v")[1])
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg CLK = 0, A0 = 0, A1 = 0, VBIAS = 0;
  wire Y;
  sudyn_eccd_case2 gate (.Y(Y), .CLK(CLK), .A0(A0), .A1(A1), .VBIAS(VBIAS));
  initial begin
    A1 = 1;
    #1 CLK = 1;
    #2 CLK = 0;
    #2 A1 = 0;
    #1 CLK = 1;
    #2 A0 = 1;
    #2 $finish;
  end
  always @(Y) $display("Y %b %0.3f", Y, $realtime);
endmodule
""")
    compiled = tmp_path / "bench.vvp"
    done = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(compiled), str(bench), str(view)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    edges = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("Y ")]
    # the lone CLK-fall delay serves both edges of Y from CLK
    assert edges[-3:] == [["1", "1.122"], ["0", "3.122"], ["1", "8.322"]]


# PICTURE

def test_picture_of_a_small_layout(tmp_path):
    gds = tiny_gds(tmp_path, "case_picture")
    png = views.picture(gds, "case_picture", tmp_path / "case_picture.png")
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    # a few flat colours, so the picture is indexed
    assert data[25] == 3
    assert b"tEXtComment\x00Generated by python3 -m sudyn.characterize.views from " in data
    assert 0 < len(data) <= views.PICTURE_LIMIT


def test_picture_labels_are_tall_enough_to_read(tmp_path):
    heights = []
    for name, label in (("case_bare", None), ("case_label", "A0")):
        png = views.picture(tiny_gds(tmp_path, name, label), name, tmp_path / f"{name}.png")
        rows = png_rows(png)
        heights.append(sum(1 for row in rows if (0, 0, 0) in row))
        if label:
            # the scale holds however small the cell is
            assert len(rows[0]) == round((1.2 + 2 * 0.05 * 3.78) * views.PICTURE_SCALE)
    # labels are the only black in the picture
    assert heights[0] == 0 and 12 <= heights[1] <= 2 * views.LABEL_SIZE * views.PICTURE_SCALE


def test_picture_just_over_the_limit_fails(tmp_path):
    gds = tiny_gds(tmp_path, "case_picture")
    size = len(views.picture(gds, "case_picture", tmp_path / "fits.png").read_bytes())
    assert views.picture(gds, "case_picture", tmp_path / "edge.png", limit=size).is_file()
    with pytest.raises(ViewError, match=f"{size} bytes, more than {size - 1}"):
        views.picture(gds, "case_picture", tmp_path / "over.png", limit=size - 1)
    assert not (tmp_path / "over.png").exists()


def test_picture_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(ViewError, match="no layout of case_picture"):
        views.picture(tmp_path / "case_picture.gds", "case_picture", tmp_path / "case_picture.png")


def test_picture_of_a_cell_not_in_the_layout_fails(tmp_path):
    gds = tiny_gds(tmp_path, "case_picture")
    with pytest.raises(ViewError, match="no cell nokit_cell"):
        views.picture(gds, "nokit_cell", tmp_path / "nokit_cell.png")


# DATASHEETS

def config_of():
    config = load_toml(CASES / "config.toml")
    config["library"]["schematic"] = str(CASES / "{cell}.cdl")
    return config


def write_sheet(tmp_path, name, libraries, picture=True):
    gds = tiny_gds(tmp_path, name)
    if picture:
        views.picture(gds, name, tmp_path / f"{name}.png")
    text = views.datasheet(name, libraries, CASES / f"{name}.v", gds, f"{name}.png", config_of(),
                           CASES / "benches.rst", CASES / "eccd_eval.csv")
    sheet = tmp_path / f"{name}.rst"
    sheet.write_text(text)
    return sheet, text


def sheet_of(tmp_path, name, typical_text=TYPICAL, slow_text=None, currents=None):
    """A datasheet from edited case files in a folder of their own."""
    folder = tmp_path / "edited"
    folder.mkdir(exist_ok=True)
    libraries = []
    for label, text in (("typ", typical_text), ("slow", slow_text)):
        path = folder / f"sudyn_{label}_case.lib"
        path.write_text(text if text is not None else (CASES / path.name).read_text())
        table = path.with_name(f"{path.stem}.inputs_high.csv")
        written = (currents or {}).get(label, (CASES / table.name).read_text())
        if written is not None:
            table.write_text(written)
        libraries.append(views.read_library(path))
    return write_sheet(folder, name, libraries, picture=False)[1]


def rst_to_html(sheet):
    done = subprocess.run([tool("rst2html.py"), "--halt=warning", sheet.name, "/dev/null"],
                          cwd=sheet.parent, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def figures(text, label):
    match = re.search(rf"\* - {re.escape(label)}\n((?:     -.*\n)+)", text)
    assert match, f"no row {label}"
    return [line.removeprefix("     -").strip() for line in match.group(1).splitlines()]


def section(text, name):
    start = text.index(f"{name}\n{'-' * len(name)}\n")
    following = re.search(r"\n\n[^\n]+\n-+\n", text[start + len(name) * 2 + 2:])
    return text[start:start + len(name) * 2 + 2 + following.start() + 1] if following else text[start:]


@pytest.mark.parametrize("name", CELLS)
def test_datasheets_are_valid_restructuredtext(tmp_path, typical, slow, name):
    sheet, text = write_sheet(tmp_path, name, [typical, slow])
    assert text.startswith(".. Generated by python3 -m sudyn.characterize.views from ")
    assert "sudyn_typ_case.lib" in text and "sudyn_slow_case.lib" in text and f"{name}.gds" in text
    rst_to_html(sheet)


def test_datasheet_figures_of_both_corners(tmp_path, typical, slow):
    _, text = write_sheet(tmp_path, "sudyn_eccd_case2", [typical, slow])
    assert figures(text, "CLK fall to Y fall") == ["122", "622", "32.0", "532"]
    assert figures(text, "A1 rise to Y rise") == ["342", "842", "84.0", "584"]
    assert "CLK rise to Y rise" not in text
    assert figures(text, "VBIAS") == ["input", "keeper bias, no logic function", "0.900", "0.810"]
    assert "Y = CLK & (A0 | A1)" in text and "ECCD" in text and "footless" not in text
    assert "sudyn_typ_case.inputs_high.csv" in text.splitlines()[0]


def test_datasheet_input_rules(tmp_path, typical, slow):
    texts = {name: section(write_sheet(tmp_path, name, [typical, slow])[1], "Input rules")
             for name in ("sudyn_sfld_case2", "sudyn_eccd_case2", "sudyn_dom_case1")}
    for text in texts.values():
        assert "- Every input must be low whenever CLK is low.\n" in text
        assert "- While CLK is high an input stays low or rises once.\n" in text
        assert "- An input falls only at the end of evaluation, at the latest together with CLK.\n" in text
    assert "The gate has no foot" in texts["sudyn_sfld_case2"] and "tolerated" not in texts["sudyn_sfld_case2"]
    eccd = texts["sudyn_eccd_case2"]
    assert "An input that stays high through precharge is tolerated" in eccd and "reference's own current" in eccd
    assert figures(eccd, "one input") == ["170", "93.4"] and figures(eccd, "every input") == ["198", "122"]
    assert "tolerated" in texts["sudyn_dom_case1"] and "reference" not in texts["sudyn_dom_case1"]
    assert "VBIAS must come from the ``sudyn_eccd_ref``" in eccd


def test_footless_comes_from_the_schematic_not_the_bias_pin_or_legal(tmp_path):
    config = config_of()
    assert views.footless_cell(config, "sudyn_sfld_case2", ("CLK", ["A0", "A1"]))
    assert not views.footless_cell(config, "sudyn_eccd_case2", ("CLK", ["A0", "A1"]))
    assert not views.footless_cell(config, "sudyn_dom_case1", ("CLK", ["A0"]))
    # a footless OR2 netlist under the name of the ECCD case
    footless = (CASES / "sudyn_sfld_case2.cdl").read_text().replace("sudyn_sfld_case2", "sudyn_eccd_case2")
    (tmp_path / "sudyn_eccd_case2.cdl").write_text(footless)
    config["library"]["schematic"] = str(tmp_path / "{cell}.cdl")
    assert views.footless_cell(config, "sudyn_eccd_case2", ("CLK", ["A0", "A1"]))


def test_datasheet_without_a_schematic_fails(tmp_path, typical, slow):
    config = config_of()
    config["library"]["schematic"] = str(tmp_path / "{cell}.cdl")
    with pytest.raises(ViewError, match="sudyn_sfld_case2.cdl"):
        views.datasheet("sudyn_sfld_case2", [typical, slow], CASES / "sudyn_sfld_case2.v", tmp_path / "x.gds",
                        "x.png", config, CASES / "benches.rst")


def test_datasheet_constraints(tmp_path, typical, slow):
    _, text = write_sheet(tmp_path, "sudyn_sfld_case2", [typical, slow])
    constraints = section(text, "Constraints")
    assert figures(constraints, "A0 and A1 fall, at the latest, before CLK rises") == ["0.02", "0.02", "11.0", "511"]
    assert figures(constraints, "A0 and A1 fall, at the latest, before CLK falls") == ["0.02", "0.02", "-50.0", "450"]
    # A0 and A1 hold other hold times, so each has rows of its own
    assert figures(constraints, "A0 rises, at the earliest, after CLK rises") == ["0.02", "0.02", "-12.0", "-12.0"]
    assert figures(constraints, "A1 rises, at the earliest, after CLK rises") == ["0.02", "0.02", "-22.0", "-22.0"]
    rows = re.findall(r"\* - ?(.*)\n     - (.*)\n     - (.*)\n     - (.*)\n     - (.*)\n", constraints)
    assert rows[2:6] == [("", "0.02", "1", "21.0", "521"), ("", "1", "0.02", "31.0", "531"),
                         ("", "1", "1", "41.0", "541"),
                         ("A0 and A1 fall, at the latest, before CLK falls", "0.02", "0.02", "-50.0", "450")]


def test_constraints_of_eight_inputs_are_one_row(tmp_path):
    assert views.check_words(["A0", "A1", "A2"], views.Check("A0", "CLK", "setup_rising", "fall", [], [], []),
                             ["A0", "A1", "A2"]) == "A0..A2 fall, at the latest, before CLK rises"
    assert views.pin_list(["A0", "A2", "A3"], ["A0", "A1", "A2", "A3"]) == "A0, A2, A3"


def test_constraints_at_a_corner_lacking_the_table_point_fail(tmp_path):
    slow = (CASES / "sudyn_slow_case.lib").read_text()
    slow = in_cell("sudyn_eccd_case2", '          index_1 ("0.02, 1");\n          index_2 ("0.02, 1");\n',
                   '          index_1 ("0.02, 0.9");\n          index_2 ("0.02, 1");\n', slow)
    with pytest.raises(ViewError, match="no data transition of 1 in the index"):
        sheet_of(tmp_path, "sudyn_eccd_case2", slow_text=slow)


@pytest.mark.parametrize("name, old, message", [
    ("sudyn_sfld_case2", "timing_type : hold_rising;", "A0 has no hold_rising rise_constraint to CLK"),
    ("sudyn_sfld_case2", "timing_type : setup_falling;", "A0 has no setup_falling fall_constraint to CLK"),
    ("sudyn_eccd_case2", "timing_type : setup_rising;", "A0 has no setup_rising fall_constraint to CLK"),
])
def test_missing_constraint_fails(tmp_path, name, old, message):
    broken = in_cell(name, old, "timing_type : hold_falling;")
    slow = in_cell(name, old, "timing_type : hold_falling;", (CASES / "sudyn_slow_case.lib").read_text())
    with pytest.raises(ViewError, match=message):
        sheet_of(tmp_path, name, broken, slow)


def test_constraints_that_differ_between_corners_fail(tmp_path):
    broken = in_cell("sudyn_sfld_case2", "timing_type : hold_rising;", "timing_type : hold_falling;")
    with pytest.raises(ViewError, match="pin A0 has other constraints at another corner"):
        sheet_of(tmp_path, "sudyn_sfld_case2", broken)


def test_datasheet_energies_and_cycles(tmp_path, typical, slow):
    _, text = write_sheet(tmp_path, "sudyn_eccd_case2", [typical, slow])
    energy = section(text, "Energy")
    assert figures(energy, "CLK rise") == ["``!A0&!A1``", "1.20", "501"]
    assert figures(energy, "CLK fall to Y fall") == ["``A0|A1``", "18.2", "518"]
    assert figures(energy, "A1 rise to Y rise") == ["``CLK&!A0``", "28.2", "528"]
    assert figures(energy, "A0 rise") == ["``CLK&A1``", "0.600", "501"]
    # typ: 1.2 + 28.2 (A1) + 18.2 + 7.2 fJ; slow: 501.2 + 529.2 (A0) + 518.2 + 5.8320 fJ
    assert figures(energy, "evaluating (CLK rise, input rise, CLK fall with Y high)") == ["54.8", "1554"]
    assert figures(energy, "idle (CLK rise and fall, every input low)") == ["4.40", "1004"]
    assert "(A1 at typ and A0 at slow)" in energy
    assert "The energy of a rising output also leaves out the C·VDD² of its load." in energy


@pytest.mark.parametrize("old, new, message", [
    ('when : "!A0&!A1";', 'when : "!A0";', "rise_power of CLK holds for '!A0', not only with every input low"),
    ('when : "!A0&!A1";', 'when : "";', "holds for 'every state'"),
    ('when : "A0|A1";', 'when : "CLK";', "fall_power from CLK to Y holds for 'CLK', not only with an input high"),
    ('when : "CLK&!A1";', 'when : "CLK&!A0";',
     "rise_power from A0 to Y holds for 'CLK&!A0', not only with every other"),
    ('when : "!A0&!A1";', 'when : "!A0&!A1&A0";', "rise_power of CLK holds for '!A0&!A1&A0'"),
    ('        fall_power (pin_energy_template) { values ("0.0031, 0.0032"); }\n', "", "no fall_power of CLK"),
])
def test_cycle_with_an_energy_of_the_wrong_state_fails(tmp_path, old, new, message):
    slow = (CASES / "sudyn_slow_case.lib").read_text().replace('values ("0.5031, 0.5032")', 'values ("0.0031, 0.0032")')
    slow = in_cell("sudyn_eccd_case2", old, new, slow)
    with pytest.raises(ViewError, match=message):
        sheet_of(tmp_path, "sudyn_eccd_case2", in_cell("sudyn_eccd_case2", old, new), slow)


@pytest.mark.parametrize("first, second, chosen", [("0.0262", "0.0282", "A1"), ("0.0292", "0.0282", "A0"),
                                                   ("0.0282", "0.0282", "A0")])
def test_cycle_takes_the_input_of_the_largest_energy(tmp_path, first, second, chosen):
    text = in_cell("sudyn_eccd_case2", '"0.0261, 0.0262"', f'"0.0261, {first}"')
    text = in_cell("sudyn_eccd_case2", '"0.0281, 0.0282"', f'"0.0281, {second}"', text)
    energy = section(sheet_of(tmp_path, "sudyn_eccd_case2", text), "Energy")
    # the slow corner takes A0 in every case
    assert ("(A0)" if chosen == "A0" else f"({chosen} at typ and A0 at slow)") in energy
    total = 1.2 + max(float(first), float(second)) * 1000 + 18.2 + 7.2
    assert figures(energy, "evaluating (CLK rise, input rise, CLK fall with Y high)")[0] == f"{total:.1f}"


@pytest.mark.parametrize("terms, shown", [([-1.0163, 1.01641], "0.00"), ([-1.0163, 1.0263], "0.01"),
                                          ([1.2, 28.2, 18.2, 7.2], "54.8"), ([0.0, 0.0], "0"),
                                          ([501.2, 529.2, 518.2, 5.832], "1554")])
def test_cycle_sum_keeps_the_digits_of_its_largest_term(terms, shown):
    assert views.sum_figure(terms) == shown


def test_datasheet_leakage_of_the_legal_states(tmp_path, typical, slow):
    _, text = write_sheet(tmp_path, "sudyn_eccd_case2", [typical, slow])
    leakage = section(text, "Leakage")
    assert figures(leakage, "precharge, CLK low and every input low") == ["low", "0.200", "0.500"]
    assert figures(leakage, "evaluation, CLK high and every input low") == ["low", "0.150", "0.450"]
    assert figures(leakage, "evaluation, A0 high (typ), A1 high (slow)") == ["high", "0.400", "0.700"]
    assert figures(leakage, "whole cell (``cell_leakage_power``)") == ["", "0.250", "0.250"]
    assert "slowest single input of each corner" in leakage
    _, text = write_sheet(tmp_path, "sudyn_sfld_case2", [typical, slow])
    assert figures(section(text, "Leakage"), "evaluation, A1 high") == ["high", "0.180", "0.180"]


@pytest.mark.parametrize("old, new, message", [
    ('when : "CLK&A0&!A1";', 'when : "!CLK&A0&!A1";', "'!CLK&A0&!A1' holds A0 high while CLK is low"),
    ('when : "CLK&A0&!A1";', 'when : "CLK&A0";', "'CLK&A0' is not one state of CLK, A0, A1"),
    ('when : "CLK&A0&!A1";', 'when : "CLK&!A0&A1&A0";', "'CLK&!A0&A1&A0' is not one state"),
    ('when : "CLK&A0&!A1";', 'when : "!CLK&!A1&!A0";', "two states of the kind 'precharge'"),
    ('when : "CLK&A0&!A1";', 'when : "CLK&A0&!A1&VBIAS";', "names VBIAS, which has no logic function"),
    ('      when : "CLK&!A0&!A1";\n', "", "'every state' is not one state"),
    ('    leakage_power () {\n      value : 150;\n      when : "CLK&!A0&!A1";\n    }\n', "",
     "no state of the kind 'low'"),
])
def test_leakage_outside_the_three_legal_states_fails(tmp_path, old, new, message):
    with pytest.raises(ViewError, match=message):
        sheet_of(tmp_path, "sudyn_eccd_case2", in_cell("sudyn_eccd_case2", old, new))


HEADER = "# Written by python3 -m sudyn.characterize from the extracted netlists; do not edit.\n" \
         "cell,inputs_high,current_ua\n"


@pytest.mark.parametrize("rows, message", [
    (None, "sudyn_typ_case.inputs_high.csv: No such file"),
    ("sudyn_eccd_case2,one,170.1\n", "no row sudyn_eccd_case2,every"),
    ("sudyn_eccd_case2,one,170.1\nsudyn_eccd_case2,every,19 8.3\n", "holds 2 numbers"),
    ("sudyn_eccd_case2,one,170.1\nsudyn_eccd_case2,every,1x8.3\n", "cannot read '1x8.3'"),
    ("sudyn_eccd_case2,one,170.1\nsudyn_eccd_case2,every,\n", "holds no finite numbers"),
    ("sudyn_eccd_case2,one,170.1\nsudyn_eccd_case2,every,nan\n", "holds no finite numbers"),
    ("sudyn_eccd_case2,one,170.1\nsudyn_eccd_case2,all,198.3\n", "inputs_high 'all' of sudyn_eccd_case2"),
    ("sudyn_eccd_case2,one,170.1\nsudyn_eccd_case2,one,171\n", "two rows sudyn_eccd_case2,one"),
    ("sudyn_eccd_case2,one,170.1\nsudyn_eccd_case2,every,198.3,uA\n", "has 4 fields, 3 expected"),
    ("sudyn_sfld_case2,one,1\nsudyn_sfld_case2,every,2\n", "no row sudyn_eccd_case2,one"),
])
def test_currents_with_inputs_high_that_are_missing_or_garbled_fail(tmp_path, rows, message):
    with pytest.raises(ViewError, match=message):
        sheet_of(tmp_path, "sudyn_eccd_case2", currents={"typ": None if rows is None else HEADER + rows})


def test_currents_with_a_wrong_header_fail(tmp_path):
    garbled = HEADER.replace("current_ua", "current_ma") + "sudyn_eccd_case2,one,1\nsudyn_eccd_case2,every,2\n"
    with pytest.raises(ViewError, match="the header is not cell,inputs_high,current_ua"):
        sheet_of(tmp_path, "sudyn_eccd_case2", currents={"slow": garbled})


def test_footless_cell_needs_no_currents(tmp_path):
    text = sheet_of(tmp_path, "sudyn_sfld_case2", currents={"typ": None, "slow": None})
    assert "inputs_high" not in text


def test_datasheet_of_the_reference(tmp_path, typical, slow):
    _, text = write_sheet(tmp_path, "sudyn_eccd_caseref", [typical, slow])
    assert "bias source" in text and "``benches/case_dc.sp``" in text
    assert "``case_current`` and ``case_drop``" in text and "case_hold_low" not in text
    assert "Input rules" not in text and "Timing" not in text and "inputs_high" not in text
    assert re.search(r"\* - drawn from VDD\n     - 0.0240\n", text)


def test_reference_without_its_rows_in_the_benches_fails(tmp_path, typical, slow):
    benches = tmp_path / "benches.rst"
    benches.write_text("Only ``case_current`` is here.\n")
    with pytest.raises(ViewError, match=r"no rows \['case_drop'\]"):
        views.datasheet("sudyn_eccd_caseref", [typical, slow], CASES / "sudyn_eccd_caseref.v",
                        tmp_path / "sudyn_eccd_caseref.gds", "x.png", config_of(), benches)


def test_datasheet_with_a_corner_lacking_the_cell_fails(tmp_path, typical):
    lacking = views.read_library(CASES / "lacking.lib")
    with pytest.raises(ViewError, match="no cell sudyn_dom_case1"):
        views.datasheet("sudyn_dom_case1", [typical, lacking], CASES / "sudyn_dom_case1.v",
                        tmp_path / "sudyn_dom_case1.gds", "x.png")


# EVALUATION AT 25 C

def test_gate_slower_at_25_c_than_its_slow_liberty_says_so(tmp_path, typical, slow):
    _, text = write_sheet(tmp_path, "sudyn_eccd_case2", [typical, slow], picture=False)
    assert "takes 842 ps to Y on the extracted netlist" in text and "than the 842 ps of the slow column" in text


@pytest.mark.parametrize("name", ["sudyn_eccd_case2", "sudyn_eccd_caseref"])
def test_sheet_states_the_supply_and_temperature_range(tmp_path, typical, slow, name):
    _, text = write_sheet(tmp_path, name, [typical, slow], picture=False)
    assert "designed for VDD from 1.08 to 1.2 V and from 25 to 125 C, the span of the two corners." in text


def test_gate_faster_at_25_c_than_its_slow_liberty_says_nothing(tmp_path, typical, slow):
    _, text = write_sheet(tmp_path, "sudyn_dom_case1", [typical, slow], picture=False)
    assert "extracted netlist" not in text


@pytest.mark.parametrize("value, says", [("842.01", True), ("841.99", False)])
def test_cold_sentence_at_the_slow_figure(tmp_path, typical, slow, value, says):
    table = tmp_path / "eval.csv"
    table.write_text(f"{','.join(views.EVALUATION_HEADER)}\neval_eccd_case2,slow_case temp=25.0 vdd=1.08,{value},ps,layout\n")
    corners = [(lib.label, lib.cells["sudyn_eccd_case2"]) for lib in (typical, slow)]
    assert bool(views.cold_section([typical, slow], corners, "sudyn_eccd_case2", table)) == says


@pytest.mark.parametrize("text, match", [
    ("", "header"),
    ("row,where,value,unit\n", "header"),
    ("row,where,value,unit,netlist\n", "0 values"),
    ("row,where,value,unit,netlist\neval_eccd_case2,slow_case temp=125.0 vdd=1.08,830,ps,layout\n", "0 values"),
    ("row,where,value,unit,netlist\neval_eccd_case2,slow_case temp=25.0 vdd=1.08,800,ps\n", "fields"),
    ("row,where,value,unit,netlist\neval_eccd_case2,slow_case temp=25.0 vdd=1.08,800,ns,layout\n", "not ps"),
    ("row,where,value,unit,netlist\neval_eccd_case2,slow_case temp=25.0 vdd=1.08,800,ps,schematic\n", "not ps"),
    ("row,where,value,unit,netlist\neval_eccd_case2,slow_case 25 1.08,800,ps,layout\n", "is not"),
    ("row,where,value,unit,netlist\neval_eccd_case2,slow_case temp=25.0 vdd=1.08,fast,ps,layout\n", "fast"),
    ("row,where,value,unit,netlist\n" + "eval_eccd_case2,slow_case temp=25.0 vdd=1.08,800,ps,layout\n" * 2, "2 values"),
])
def test_garbled_or_missing_evaluation_fails(tmp_path, text, match):
    table = tmp_path / "eval.csv"
    table.write_text(text)
    with pytest.raises(ViewError, match=match):
        views.cold_evaluation(table, "sudyn_eccd_case2", "slow_case", 1.08)


def test_evaluation_file_missing_fails(tmp_path, typical, slow):
    with pytest.raises(ViewError, match="No such file"):
        views.cold_evaluation(tmp_path / "absent.csv", "sudyn_eccd_case2", "slow_case", 1.08)
    with pytest.raises(ViewError, match="no evaluation values"):
        views.datasheet("sudyn_eccd_case2", [typical, slow], CASES / "sudyn_eccd_case2.v", tmp_path / "x.gds",
                        "x.png", config_of(), CASES / "benches.rst")


def test_rows_of_the_central_reference():
    config = load_toml(ROOT / "signoff" / "central.toml", ROOT)
    assert views.bench_rows(config, "sudyn_eccd_ref") == ("benches/ref_dc.sp", ["ref_current", "ref_bias_drop"])


# COMMAND LINE

def command(tmp_path, typical_lib, *extra):
    folder = tmp_path / "lib"
    folder.mkdir(exist_ok=True)
    (folder / "sudyn_typ_case.lib").write_text(Path(typical_lib).read_text())
    for name in ("sudyn_slow_case.lib", "sudyn_typ_case.inputs_high.csv", "sudyn_slow_case.inputs_high.csv"):
        (folder / name).write_text((CASES / name).read_text())
    gds = tmp_path / "gds"
    gds.mkdir(exist_ok=True)
    for name in CELLS:
        tiny_gds(gds, name)
    config = tmp_path / "config.toml"
    if not config.exists():
        config.write_text((CASES / "config.toml").read_text().replace('"tests/cases/views/{cell}.cdl"',
                                                                       f'"{CASES}/{{cell}}.cdl"'))
    return views.main(["--config", str(config), "--lib", str(folder), "--models", str(CASES),
                       "--gds", str(gds), "--benches", str(CASES / "benches.rst"),
                       "--verilog", str(tmp_path / "verilog"), "--datasheets", str(tmp_path / "sheets"),
                       "--evaluation", str(CASES / "eccd_eval.csv"), *extra])


def test_command_writes_every_view_and_sheet(tmp_path):
    assert command(tmp_path, CASES / "sudyn_typ_case.lib") == 0
    for name in CELLS:
        assert (tmp_path / "verilog" / f"{name}.v").is_file()
        assert (tmp_path / "sheets" / f"{name}.rst").is_file()
        assert (tmp_path / "sheets" / f"{name}.png").is_file()
    # the configuration lists the slow corner first, and the delays still come from the typical one
    assert "(A0 +=> Y) = 0.322;" in (tmp_path / "verilog" / "sudyn_eccd_case2.v").read_text()
    assert "Delay typ (ps)\n     - Delay slow (ps)" in (tmp_path / "sheets" / "sudyn_eccd_case2.rst").read_text()


def test_command_fails_on_a_garbled_liberty(tmp_path, capsys):
    assert command(tmp_path, CASES / "garbled.lib") == 1
    assert "not a Liberty file" in capsys.readouterr().err
    assert not (tmp_path / "verilog").exists()


def test_command_fails_on_a_cell_the_liberty_lacks(tmp_path, capsys):
    assert command(tmp_path, CASES / "lacking.lib", "--cell", "sudyn_dom_case1") == 1
    assert "no cell sudyn_dom_case1" in capsys.readouterr().err


def test_command_fails_on_a_missing_layout(tmp_path, capsys):
    assert command(tmp_path, CASES / "sudyn_typ_case.lib", "--gds", str(tmp_path / "nothing")) == 1
    assert "no layout of sudyn_eccd_case2" in capsys.readouterr().err


def test_command_fails_on_a_liberty_of_another_corner(tmp_path, capsys):
    assert command(tmp_path, CASES / "sudyn_slow_case.lib") == 1
    assert "corner slow_case at 1.08 V, not typ_case at 1.2 V" in capsys.readouterr().err


def test_command_reads_the_liberty_of_the_library_named(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    for name in ("typ_case.lib", "slow_case.lib", "typ_case.inputs_high.csv", "slow_case.inputs_high.csv"):
        (folder / f"sudyn_ext_{name}").write_text((CASES / f"sudyn_{name}").read_text())
    assert command(tmp_path, CASES / "sudyn_typ_case.lib", "--library", "sudyn_ext", "--lib", str(folder)) == 0
    assert "sudyn_ext_typ_case.lib" in (tmp_path / "sheets" / "sudyn_eccd_case2.rst").read_text()


def test_command_fails_on_a_library_with_no_liberty(tmp_path, capsys):
    assert command(tmp_path, CASES / "sudyn_typ_case.lib", "--library", "sudyn_ext") == 1
    assert "sudyn_ext_" in capsys.readouterr().err
    assert not (tmp_path / "verilog").exists()


@pytest.mark.parametrize("processes, count", [(["ss", "ss"], 0), (["tt", "tt"], 2)])
def test_command_needs_one_typical_corner(tmp_path, capsys, processes, count):
    text = (CASES / "config.toml").read_text().replace('process = "ss"', f'process = "{processes[0]}"')
    config = tmp_path / "config.toml"
    config.write_text(text.replace('process = "tt"', f'process = "{processes[1]}"'))
    assert command(tmp_path, CASES / "sudyn_typ_case.lib") == 1
    assert f"{count} typical (tt) corners" in capsys.readouterr().err


# COMMITTED FILES

@pytest.mark.parametrize("name", MODELS)
def test_committed_view_compiles(name):
    view = ROOT / "verilog" / f"{name}.v"
    assert view.is_file(), f"{view} is missing; run python3 -m sudyn.characterize.views"
    assert view.read_text().startswith("// Generated by python3 -m sudyn.characterize.views from ")
    compile_verilog(view)
    compile_verilog(view, options=("-gspecify", "-DUSE_POWER_PINS"))


@pytest.mark.parametrize("name", DOMINO_MODELS)
def test_committed_models_and_views_state_the_input_rule(name):
    for path in (ROOT / "cells" / f"{name}.v", ROOT / "verilog" / f"{name}.v"):
        assert "// Every input is low whenever CLK is low." in path.read_text(), path


@pytest.mark.parametrize("name", MODELS)
def test_committed_datasheet_is_valid_restructuredtext(name):
    sheet = ROOT / "doc" / "datasheets" / f"{name}.rst"
    picture = sheet.with_suffix(".png")
    assert sheet.is_file() and picture.is_file(), f"{sheet} or its picture is missing"
    assert len(picture.read_bytes()) <= views.PICTURE_LIMIT
    rst_to_html(sheet)


# AN INPUT ONCE THE LARGE KEEPER IS ON

class Stub:
    def __init__(self, path):
        self.path = Path(path)


LATE_HEADER = "# comment\ncell,pin,y_highest_v,delay_ns\n"


@pytest.mark.parametrize("rows, expected", [
    ("sudyn_ckd_or8_1,A0,1.2,0.24\n", ("A0", 1.2, 0.24)),
    ("other,A1,1.1,0.3\nsudyn_ckd_or8_1,A0,0.004,\n", ("A0", 0.004, None)),
])
def test_late_input_is_read(tmp_path, rows, expected):
    (tmp_path / "lib_typ.late_input.csv").write_text(LATE_HEADER + rows)
    assert views.late_input(Stub(tmp_path / "lib_typ.lib"), "sudyn_ckd_or8_1") == expected


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("cell,pin,delay_ns\nsudyn_ckd_or8_1,A0,0.2\n", "header"),
    (LATE_HEADER + "sudyn_ckd_or8_1,A0,1.2\n", "fields"),
    (LATE_HEADER + "sudyn_ckd_or8_1,A0,high,0.2\n", "cannot read"),
    (LATE_HEADER + "sudyn_ckd_or8_1,A0,1.2,0.2\nsudyn_ckd_or8_1,A1,1.2,0.2\n", "two rows"),
    (LATE_HEADER + "other,A0,1.2,0.2\n", "no row of sudyn_ckd_or8_1"),
])
def test_late_input_missing_or_garbled_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "lib_typ.late_input.csv").write_text(text)
    with pytest.raises(ViewError, match=message):
        views.late_input(Stub(tmp_path / "lib_typ.lib"), "sudyn_ckd_or8_1")


class Output:
    name = "Y"


class Gate:
    outputs = [Output()]
    pins = {}


@pytest.mark.parametrize("late, words", [
    ([("typ", ("A0", 1.2, 0.24)), ("slow", ("A0", 1.08, 0.426))], "still switches Y, more slowly"),
    ([("typ", ("A0", 1.2, 0.24)), ("slow", ("A0", 0.01, None))], "does not switch Y"),
])
def test_datasheet_states_whether_one_input_beats_the_large_keeper(late, words):
    text = "\n".join(views.rules_section(Gate(), ("CLK", ["A0", "A1"]), True, [], late))
    assert words in text and "latest arrival" in text
    assert ("240 ps (typ) and 426 ps (slow)" in text) == (words.startswith("still"))
    if words.startswith("does"):
        assert "5 fF, Y reaches only 1.20 V (typ) and 0.0100 V (slow)." in text
