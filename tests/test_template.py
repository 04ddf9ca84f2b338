import re
from decimal import Decimal
from functools import cache
from pathlib import Path

import pytest

from sudyn.route import Wiring
from sudyn.rules import grid
from sudyn.template import Template, nm

NOTE = Path(__file__).resolve().parents[1] / "doc" / "template.rst"
HEIGHTS = ("double", "single")

REQUIRED = [
    "n_bottom", "p_top", "psd_top", "psd_bottom", "nwell", "wn_max", "wp_max",
    "trunk", "poly_pad", "wire_margin", "pad_margin", "level_pitch", "tap", "tap_psd", "nwell_top_single",
    'keepout["activ"]', 'keepout["poly"]', 'keepout["metal1"]', 'keepout["metal2"]',
]
CAPACITY = [(500, 500), (500, 1000), (740, 1120), (960, 1240)]

VALUE_COLUMNS = {"Value (um)": HEIGHTS, "Double (um)": ("double",), "Single (um)": ("single",)}
CAPACITY_HEADER = ["wn (um)", "wp (um)", "Trunk centres (um)", "Levels", "Pad centres (um)", "Pads"]

BORDER = re.compile(r"^=+( +=+)+\s*$")
ATTRIBUTE = re.compile(r'``(wiring\.)?(\w+)(?:\["(\w+)"\])?``')
MICRONS = re.compile(r"-?\d+(\.\d{1,3})?")


# TABLE READER

def split_row(line, spans, where):
    cells = []
    for index, (start, end) in enumerate(spans):
        last = index == len(spans) - 1
        stop = len(line) if last else spans[index + 1][0]
        if not last:
            assert not line[end:stop].strip(), f"{where}: text in the gap after column {index + 1}"
        cells.append(line[start:stop].strip())
    assert not line[:spans[0][0]].strip(), f"{where}: text left of the table"
    return cells


@cache
def tables():
    lines = NOTE.read_text(encoding="utf-8").splitlines()
    found = []
    index = 0
    while index < len(lines):
        if not BORDER.match(lines[index]):
            index += 1
            continue
        top = lines[index].rstrip()
        spans = [(m.start(), m.end()) for m in re.finditer(r"=+", top)]
        where = f"{NOTE.name}:{index + 1}"
        assert lines[index + 2].rstrip() == top, f"{where}: a table needs one header line under its border"
        header = split_row(lines[index + 1], spans, where)
        rows = []
        index += 3
        while lines[index].rstrip() != top:
            line = lines[index]
            where = f"{NOTE.name}:{index + 1}"
            assert not BORDER.match(line), f"{where}: border differs from the table's top border"
            if line.strip():
                row = split_row(line, spans, where)
                assert row[0], f"{where}: continuation lines are not used in these tables"
                rows.append((where, row))
            index += 1
        found.append((header, rows))
        index += 1
    return found


def microns(text, where):
    assert MICRONS.fullmatch(text), f"{where}: {text!r} is not a length in um with up to 3 decimals"
    return int(Decimal(text) * 1000)


def resolve(cell, height):
    match = ATTRIBUTE.fullmatch(cell)
    assert match, f"attribute {cell!r} is not written as ``name`` or ``name[\"key\"]``"
    template = Template(height)
    owner = Wiring(template) if match[1] else template
    value = getattr(owner, match[2])
    return value[match[3]] if match[3] else value


def attribute_rows():
    found = []
    for header, rows in tables():
        if "Attribute" not in header:
            continue
        column = header.index("Attribute")
        values = [(i, VALUE_COLUMNS[name]) for i, name in enumerate(header) if name in VALUE_COLUMNS]
        assert values, f"table {header} has an attribute column but no value column"
        for where, row in rows:
            found.append((where, row[column], [(row[i], heights) for i, heights in values]))
    return found


def capacity_rows():
    matching = [rows for header, rows in tables() if header == CAPACITY_HEADER]
    assert len(matching) == 1, f"expected one channel capacity table headed {CAPACITY_HEADER}"
    return matching[0]


# DOCUMENT AGAINST TEMPLATE

def test_note_has_every_required_row_once():
    named = [attribute for _, attribute, _ in attribute_rows() if attribute]
    malformed = [a for a in named if not ATTRIBUTE.fullmatch(a)]
    assert not malformed, f"attribute cells not written as ``name``: {malformed}"
    names = [a.strip("`") for a in named]
    repeated = sorted({n for n in names if names.count(n) > 1})
    assert not repeated, f"attributes given more than once: {repeated}"
    missing = [n for n in REQUIRED if n not in names]
    assert not missing, f"attributes missing from {NOTE.name}: {missing}"


def test_every_value_is_microns():
    for where, attribute, values in attribute_rows():
        for text, _ in values:
            if text or attribute:
                microns(text, where)


@pytest.mark.parametrize("height", HEIGHTS)
def test_note_matches_template(height):
    wrong = []
    checked = 0
    for where, attribute, values in attribute_rows():
        if not attribute:
            continue
        expected = resolve(attribute, height)
        for text, heights in values:
            if height in heights:
                checked += 1
                if microns(text, where) != expected:
                    wrong.append(f"{where}: {attribute} reads {text}, the template gives {expected / 1000:.3f}")
    assert checked >= len(REQUIRED)
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("height", HEIGHTS)
def test_capacity_table_matches_template(height):
    template = Template(height)
    seen = []
    for where, (wn_text, wp_text, trunk_text, levels_text, pad_text, pads_text) in capacity_rows():
        wn, wp = microns(wn_text, where), microns(wp_text, where)
        seen.append((wn, wp))
        trunks, pads = template.channel(wn, wp)
        for text, count, span in ((trunk_text, levels_text, trunks), (pad_text, pads_text, pads)):
            assert tuple(microns(v, where) for v in text.split()) == span, f"{where}: {text} against {span}"
            assert int(count) == template.levels(*span), f"{where}: {count} levels against {template.levels(*span)}"
    assert seen == CAPACITY


# TEMPLATE

def test_unknown_height_is_refused():
    with pytest.raises(ValueError):
        Template("nokit")


@pytest.mark.parametrize("height", HEIGHTS)
def test_check_passes(height):
    Template(height).check()


def test_default_template_passes_check():
    assert Template().height == "double"
    Template().check()


@pytest.mark.parametrize("height", HEIGHTS)
@pytest.mark.parametrize("wn, wp", CAPACITY)
def test_pad_levels_change_just_past_the_limit(height, wn, wp):
    template = Template(height)
    step = nm(grid())
    _, (low, high) = template.channel(wn, wp)
    count = template.levels(low, high)
    slack = high - low - (count - 1) * template.level_pitch
    assert 0 <= slack < template.level_pitch
    assert template.levels(*template.channel(wn, wp + slack)[1]) == count
    assert template.levels(*template.channel(wn, wp + slack + step)[1]) == count - 1
    assert template.levels(*template.channel(wn + slack + step, wp)[1]) == count - 1


@pytest.mark.parametrize("w, contacts", [(300, 1), (1315, 1), (1320, 2), (1520, 2)])
def test_contacts_at_the_rail_end(w, contacts):
    template = Template()
    assert template.contacts(w) == contacts
    assert template.contact_part(w) <= w
