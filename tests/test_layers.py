# ===========================================================================
# test_layers.py
# Layer map and grid against the kit's DRC deck
# ===========================================================================
import re

import pytest

from jiago.layout import layers
from jiago.layout.layers import LAYERS, rule, snap, snap_up

DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"

# Deck names that differ from ours
DECK_NAMES = {
    "licon": "licon1",
    "li":    "li1",
    "m1":    "met1",
    "via":   "via1",
    "m2":    "met2",
    "m3":    "met3",
    "m4":    "met4",
}

DIRECT = re.compile(r"^(\w+)\s*=\s*(?:input|polygons)\((\d+),\s*(\d+)\)", re.M)
BY_WILDCARD = re.compile(r"^(\w+)\s*=\s*(?:input|polygons)\((\w+_wildcard)\)", re.M)
WILDCARD = re.compile(r'^(\w+_wildcard)\s*=\s*"(\d+)/(\d+)"\s*$', re.M)


def deck_pairs(text):
    """GDS pair of every deck layer, under our layer names."""
    wildcards = {name: (int(number), int(purpose))
                 for name, number, purpose in WILDCARD.findall(text)}
    pairs = {name: (int(number), int(purpose)) for name, number, purpose in DIRECT.findall(text)}
    for name, wildcard in BY_WILDCARD.findall(text):
        if wildcard in wildcards:
            pairs[name] = wildcards[wildcard]
    return {DECK_NAMES.get(name, name): pair for name, pair in pairs.items()}


@pytest.fixture(scope="module")
def deck(pdk_root):
    path = pdk_root / DECK
    if not path.is_file():
        pytest.fail(f"no DRC deck at {path}")
    return deck_pairs(path.read_text())


def drawing_layers():
    return [entry for entry in LAYERS.values() if "." not in entry.name]


# ---------------------------------------------------------------------------
# Layer map
# ---------------------------------------------------------------------------
def test_gds_pairs_are_unique():
    owners = {}
    for entry in LAYERS.values():
        owners.setdefault(entry.pair, []).append(entry.name)
    shared = {pair: names for pair, names in owners.items() if len(names) > 1}
    assert shared == {}


def test_every_drawing_layer_is_in_the_deck(deck):
    # The deck names the metals, vias, nwell and implants through its
    # *_wildcard strings, which are resolved here rather than skipped.
    missing = [entry.name for entry in drawing_layers() if entry.name not in deck]
    assert missing == []


@pytest.mark.parametrize("entry", drawing_layers(), ids=lambda entry: entry.name)
def test_drawing_layer_matches_deck(deck, entry):
    assert entry.pair == deck[entry.name]


def test_deck_parser_reads_both_forms():
    text = ('diff = input(65, 20)\n'
            'li_wildcard = "67/20"\n'
            'li = polygons(li_wildcard)\n'
            'tap = polygons(65, 44)\n')
    assert deck_pairs(text) == {"diff": (65, 20), "li1": (67, 20), "tap": (65, 44)}


def test_unknown_layer_raises():
    with pytest.raises(KeyError):
        layers.layer("met9")


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------
def test_rule_value():
    assert rule("licon_size") == 0.17


def test_unknown_rule_raises():
    with pytest.raises(KeyError, match="poly_wdth"):
        rule("poly_wdth")


def test_every_rule_is_on_grid():
    off = [name for name, entry in layers.RULES.items() if not layers.on_grid(entry.value)]
    assert off == []


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("value, expected", [
    (0.28,   0.28),
    (0.2824, 0.28),
    (0.2826, 0.285),
    (-0.2826, -0.285),
    (1.0,    1.0),
])
def test_snap(value, expected):
    assert snap(value) == expected


@pytest.mark.parametrize("value, expected", [
    (0.28,   0.28),
    (0.2801, 0.285),
    (0.2849, 0.285),
    (0.285,  0.285),
    (0.0,    0.0),
])
def test_snap_up(value, expected):
    assert snap_up(value) == expected


@pytest.mark.parametrize("value, expected", [(2.5, True), (2.505, True), (2.502, False)])
def test_on_grid(value, expected):
    assert layers.on_grid(value) is expected
