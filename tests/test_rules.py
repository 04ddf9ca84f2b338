import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import sudyn.rules as rules

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "sudyn" / "rules" / "table.json"
FEW_FILES = [
    "rule_decks/sg13g2_tech_default.json",
    "rule_decks/layers_def.drc",
    "rule_decks/sg13g2_maximal.drc",
    "rule_decks/beol/5_16_metal1.drc",
]


@pytest.fixture(scope="module")
def deck():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the installed PDK"
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    assert (folder / "rule_decks").is_dir(), f"no KLayout DRC deck under {folder}"
    return folder


@pytest.fixture
def small_deck(deck, tmp_path):
    copy = tmp_path / "drc"
    for relative in FEW_FILES:
        (copy / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(deck / relative, copy / relative)
    return copy


def generate(deck, out):
    return subprocess.run(
        [sys.executable, "-m", "sudyn.rules.generate", "--deck", str(deck), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )


def deck_line(deck, at):
    relative, number = at.rsplit(":", 1)
    return (deck / relative).read_text(encoding="utf-8").splitlines()[int(number) - 1]


def edit(path, old, new):
    text = path.read_text(encoding="utf-8")
    assert old in text
    path.write_text(text.replace(old, new, 1), encoding="utf-8")


# GENERATED TABLE

def test_table_matches_deck(deck, tmp_path):
    out = tmp_path / "table.json"
    result = generate(deck, out)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == TABLE.read_bytes()


def test_metal1_space(deck):
    entry = rules.RULES["M1.b"]
    assert rules.rule("M1.b") == 0.18
    assert '"M1_b"' in deck_line(deck, entry["value_at"])
    assert entry["text_at"].startswith("rule_decks/beol/")
    assert ".output('M1.b'" in deck_line(deck, entry["text_at"])


def test_gate_end_cap_from_maximal_deck(deck):
    entry = rules.RULES["Gat.c"]
    assert entry["text_at"].startswith("rule_decks/sg13g2_maximal.drc:")
    assert '.output("Gat.c"' in deck_line(deck, entry["text_at"])
    assert "end cap" in entry["text"]


def test_suffixed_names():
    assert rules.rule("NW.f1.digibnd") == 0.24
    assert "NW.f1.digibnd" in rules.RULES["NW.f1.digibnd"]["text"]
    assert "Cnt.c.digibnd" in rules.RULES


def test_layers_and_grid():
    assert rules.layer("activ_drw") == (1, 0)
    assert rules.layer("nbulay_drw") == (32, 0)
    assert rules.layer("metal1_text") == (8, 25)
    assert rules.grid() == 0.005


def test_unknown_names():
    with pytest.raises(KeyError, match="M1.nokit"):
        rules.rule("M1.nokit")
    with pytest.raises(KeyError, match="nokit_drw"):
        rules.layer("nokit_drw")


def test_main_deck_text_wins_over_maximal(small_deck, tmp_path):
    maximal = small_deck / "rule_decks" / "sg13g2_maximal.drc"
    with maximal.open("a", encoding="utf-8") as stream:
        stream.write('\nspace.output("M1.b", "maximal copy")\n')
    out = tmp_path / "table.json"
    assert generate(small_deck, out).returncode == 0
    assert '"text_at": "rule_decks/beol/5_16_metal1.drc:' in out.read_text(encoding="utf-8")


# BROKEN DECKS

def failure(deck, tmp_path):
    out = tmp_path / "table.json"
    result = generate(deck, out)
    assert result.returncode != 0
    assert not out.exists()
    return result.stderr


def test_garbled_layer_line(small_deck, tmp_path):
    edit(small_deck / "rule_decks" / "layers_def.drc", "metal1_drw = get_polygons(8, 0)", "metal1_drw = get_polygons(8, )")
    assert "rule_decks/layers_def.drc:141" in failure(small_deck, tmp_path)


def test_layer_redefined_with_other_numbers(small_deck, tmp_path):
    layers = small_deck / "rule_decks" / "layers_def.drc"
    with layers.open("a", encoding="utf-8") as stream:
        stream.write("metal1_drw = get_polygons(8, 1)\n")
    assert "metal1_drw" in failure(small_deck, tmp_path)


def test_missing_json(small_deck, tmp_path):
    (small_deck / "rule_decks" / "sg13g2_tech_default.json").unlink()
    assert "sg13g2_tech_default.json" in failure(small_deck, tmp_path)


def test_json_without_drc_rules(small_deck, tmp_path):
    (small_deck / "rule_decks" / "sg13g2_tech_default.json").write_text('{"grid": 0.005}\n', encoding="utf-8")
    assert "drc_rules" in failure(small_deck, tmp_path)


def test_missing_deck_folder(tmp_path):
    assert "nokit" in failure(tmp_path / "nokit", tmp_path)


# GRID SNAPPING

@pytest.mark.parametrize("length, nearest, up", [
    (0.1, 0.1, 0.1),
    (0.1001, 0.1, 0.105),
    (0.1024, 0.1, 0.105),
    (0.1026, 0.105, 0.105),
    (0.1049, 0.105, 0.105),
    (0.0999, 0.1, 0.1),
    (2.015, 2.015, 2.015),
    (-0.1026, -0.105, -0.1),
])
def test_snap(length, nearest, up):
    assert rules.snap(length) == nearest
    assert rules.snap_up(length) == up
