import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_DECK = Path(KIT, "libs.tech", "klayout", "tech", "drc")
TABLE = Path(__file__).with_name("table.json")

VALUES = "rule_decks/sg13g2_tech_default.json"
LAYERS = "rule_decks/layers_def.drc"
MAXIMAL = "rule_decks/sg13g2_maximal.drc"

OUTPUT = re.compile(r"""\.output\(\s*(["'])((?:\\.|(?!\1).)*)\1\s*,\s*(["'])((?:\\.|(?!\3).)*)\3""", re.S)
TEXT_VALUE = re.compile(r"=\s*(\d+(?:\.\d+)?)\s*$")
JSON_KEY = re.compile(r'"([^"\\]+)"\s*:')
LAYER_LIKE = re.compile(r"^\s*\w+\s*=\s*(get_polygons|labels)\b")
LAYER_LINE = re.compile(r"^\s*(\w+)\s*=\s*(?:get_polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)\s*(#.*)?$")


class DeckError(Exception):
    pass


def read(deck, relative):
    path = deck / relative
    if not path.is_file():
        raise DeckError(f"{relative}: file not found under {deck}")
    return path.read_text(encoding="utf-8")


def line_of(text, position):
    return text.count("\n", 0, position) + 1


# RULE VALUES

def load_values(deck):
    text = read(deck, VALUES)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DeckError(f"{VALUES}:{error.lineno}: {error.msg}") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise DeckError(f"{VALUES}:1: no drc_rules object")
    values = data["drc_rules"]
    if "grid" not in values:
        raise DeckError(f"{VALUES}:1: drc_rules has no grid")

    lines = {}
    for number, line in enumerate(text.splitlines(), start=1):
        for match in JSON_KEY.finditer(line):
            key = match.group(1)
            if key in values and key in lines:
                raise DeckError(f"{VALUES}:{number}: duplicate key {key} (first on line {lines[key]})")
            lines[key] = number
    return values, lines


# RULE TEXTS

def deck_files(deck):
    folder = deck / "rule_decks"
    if not folder.is_dir():
        raise DeckError(f"rule_decks: folder not found under {deck}")
    main = sorted(
        path.relative_to(deck).as_posix()
        for path in folder.rglob("*.drc")
        if path.relative_to(deck).as_posix() not in (LAYERS, MAXIMAL)
    )
    if not main:
        raise DeckError(f"rule_decks: no rule files under {folder}")
    return main + [MAXIMAL]


def load_texts(deck):
    # Main deck files are read before the maximal deck, and the first output of a rule is kept.
    texts = {}
    for relative in deck_files(deck):
        source = read(deck, relative)
        for match in OUTPUT.finditer(source):
            name = match.group(2)
            if "#{" in name or name in texts:
                continue
            texts[name] = {"text": match.group(4), "text_at": f"{relative}:{line_of(source, match.start())}"}
    return texts


def dotted_names(texts):
    # The json spells MIM.a as Mim_a, so output names are matched without regard to case.
    names = {}
    for name, entry in texts.items():
        key = name.replace(".", "_").lower()
        if key in names:
            raise DeckError(f"{entry['text_at']}: output {name} cannot be told apart from {names[key]}")
        names[key] = name
    return names


# LAYERS

def load_layers(deck):
    layers = {}
    for number, line in enumerate(read(deck, LAYERS).splitlines(), start=1):
        if not LAYER_LIKE.match(line):
            continue
        match = LAYER_LINE.match(line)
        if not match:
            raise DeckError(f"{LAYERS}:{number}: cannot parse layer definition: {line.strip()}")
        name, gds = match.group(1), [int(match.group(2)), int(match.group(3))]
        if name in layers:
            if layers[name]["number"] != gds:
                raise DeckError(f"{LAYERS}:{number}: layer {name} redefined as {gds} (first at {layers[name]['at']})")
            continue
        layers[name] = {"number": gds, "at": f"{LAYERS}:{number}"}
    if not layers:
        raise DeckError(f"{LAYERS}: no layer definitions")
    return layers


# TABLE

def build(deck):
    values, lines = load_values(deck)
    texts = load_texts(deck)

    outputs = dotted_names(texts)
    rules = {}
    for key, value in values.items():
        if key == "grid":
            continue
        name = outputs.get(key.lower(), key.replace("_", ".", 1))
        if name in rules:
            raise DeckError(f"{VALUES}:{lines[key]}: {key} maps to {name} a second time")
        rules[name] = {"value": value, "value_at": f"{VALUES}:{lines[key]}", **texts.get(name, {})}

    # The maximal deck writes some values only in its rule text (M2.c1 ends in "= 0.05").
    for name, entry in texts.items():
        match = TEXT_VALUE.search(entry["text"])
        if name not in rules and match:
            rules[name] = {"value": float(match.group(1)), "value_at": entry["text_at"], **entry}

    return {
        "generated_by": f"sudyn/rules/generate.py from the {KIT} KLayout DRC deck, do not edit",
        "kit": KIT,
        "grid": {"value": values["grid"], "value_at": f"{VALUES}:{lines['grid']}"},
        "rules": rules,
        "layers": load_layers(deck),
    }


def render(table):
    return json.dumps(table, indent=1, sort_keys=True, ensure_ascii=False) + "\n"


def default_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set and no --deck was given")
    return Path(root) / KIT_DECK


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sudyn.rules.generate")
    parser.add_argument("--deck", type=Path, help="KLayout drc folder of the kit (default: under PDK_ROOT)")
    parser.add_argument("--out", type=Path, default=TABLE, help="table to write (default: sudyn/rules/table.json)")
    arguments = parser.parse_args(argv)

    try:
        deck = arguments.deck or default_deck()
        if not deck.is_dir():
            raise DeckError(f"{deck}: deck folder not found")
        text = render(build(deck))
    except DeckError as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1

    arguments.out.write_text(text, encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
