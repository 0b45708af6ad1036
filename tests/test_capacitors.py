# ===========================================================================
# test_capacitors.py
# MIM unit arrays of cds_sw and sc_cmfb, read back from their GDS
# ===========================================================================
import copy
import re

import gdstk
import pytest

from jiago import sizing
from jiago.layout import capacitors
from jiago.layout.capacitors import (CDS_SW_KINDS, CDS_SW_PARTNER, Kind, cds_sw_capacitors,
                                     channel_width, row_sequence, sc_cmfb_capacitors,
                                     unit_array)
from jiago.layout.layers import RULES, layer, rule
from jiago.layout.primitives import LayoutError

DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
CONDUCTORS = ("met2", "met3", "met4", "capm")
CUTS = {"via2": ("met2", "met3"), "via3": ("met3", "met4")}
SC_CMFB_PARTNER = {"ccp": "ccn", "crtp": "crtn", "crbp": "crbn", "cmc": "cmc", "vss": "vss"}
CCM = {"model": "cap_mim_m3_1", "w": 5.0, "l": 5.0, "count": 3}


# ---------------------------------------------------------------------------
# Nets traced through the written GDS
# ---------------------------------------------------------------------------
class Traced:
    """Merged metal of each layer, joined through via2 and via3 (a via3 on
    capm joins capm, not met3, to met4), named by the pin labels."""

    def __init__(self, cell):
        shapes = {}
        for polygon in cell.polygons:
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        self.capm = shapes.get(layer("capm").pair, [])
        self.regions = {name: gdstk.boolean(shapes.get(layer(name).pair, []), [], "or")
                        for name in CONDUCTORS}
        self.cuts = {name: shapes.get(layer(name).pair, []) for name in CUTS}
        self.parent = {}

        # joins through the cuts
        self.cut_nodes = {}
        for name, (lower, upper) in CUTS.items():
            centres = [_centre(cut) for cut in self.cuts[name]]
            below = self.owners(lower, centres)
            above = self.owners(upper, centres)
            on_capm = self.owners("capm", centres) if name == "via3" else [None] * len(centres)
            nodes = []
            for low, high, plate in zip(below, above, on_capm):
                low = ("capm", plate) if plate is not None else (lower, low)
                self.join(low, (upper, high))
                nodes.append(low)
            self.cut_nodes[name] = nodes

        # names from the labels
        self.names = {}
        for label in cell.labels:
            metal = {layer("met3.label").pair: "met3",
                     layer("met4.label").pair: "met4"}.get((label.layer, label.texttype))
            if metal is None:
                continue
            index = self.owners(metal, [tuple(label.origin)])[0]
            assert index is not None, f"label {label.text} lies on no {metal}"
            root = self.find((metal, index))
            assert self.names.setdefault(root, label.text) == label.text, \
                f"{label.text} and {self.names[root]} are shorted"

    def owners(self, name, points):
        found = [None] * len(points)
        for index, region in enumerate(self.regions[name]):
            for position, inside in enumerate(gdstk.inside(points, [region])):
                if inside and found[position] is None:
                    found[position] = index
        return found

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        assert first[1] is not None and second[1] is not None, "a cut lands on nothing"
        self.parent[self.find(first)] = self.find(second)

    def net(self, node):
        return self.names.get(self.find(node))

    def shapes(self):
        """Polygons of every named net, by layer."""
        nets = {}
        for name, regions in self.regions.items():
            for index, region in enumerate(regions):
                net = self.net((name, index))
                if net is not None:
                    nets.setdefault(net, {}).setdefault(name, []).append(region)
        for name, nodes in self.cut_nodes.items():
            for cut, node in zip(self.cuts[name], nodes):
                net = self.net(node)
                if net is not None:
                    nets.setdefault(net, {}).setdefault(name, []).append(cut)
        return nets

    def units(self):
        """(top net, bottom net, capm box) of every unit."""
        centres = [_centre(polygon) for polygon in self.capm]
        plates = self.owners("capm", centres)
        bottoms = self.owners("met3", centres)
        found = []
        for polygon, plate, bottom in zip(self.capm, plates, bottoms):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((self.net(("capm", plate)), self.net(("met3", bottom)),
                          (x0, y0, x1, y1)))
        return found


def _centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def read_back(array, folder):
    path = capacitors.write_gds(array, folder / f"{array.cell.name}.gds")
    return Traced(gdstk.read_gds(str(path)).top_level()[0])


def capacitor_units(traced, top, bottom):
    return [box for unit_top, unit_bottom, box in traced.units()
            if (unit_top, unit_bottom) == (top, bottom)]


def mirrored(polygons):
    return [polygon.copy().mirror((0, 0), (0, 1)) for polygon in polygons]


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def asymmetry(traced_shapes, net, mate, exempt):
    """Area, by layer, of the mirror image of `net` that `mate` does not
    repeat or the other way round, outside the boxes of `exempt` and their
    mirror images."""
    mine, theirs = traced_shapes.get(net, {}), traced_shapes.get(mate, {})
    exempt = list(exempt) + [(-x1, y0, -x0, y1) for x0, y0, x1, y1 in exempt]
    spare = [gdstk.rectangle(box[:2], box[2:]) for box in exempt]
    left = {}
    for name in sorted(set(mine) | set(theirs)):
        if name in CUTS:
            # Cuts are compared as boxes, which is exact and much faster.
            flipped = {_box(polygon, mirror=True) for polygon in mine.get(name, [])}
            kept = {_box(polygon) for polygon in theirs.get(name, [])}
            differ = [box for box in flipped ^ kept if not any(_within(box, other)
                                                              for other in exempt)]
            size = sum((box[2] - box[0]) * (box[3] - box[1]) for box in differ)
        else:
            differ = gdstk.boolean(mirrored(mine.get(name, [])), theirs.get(name, []), "xor")
            if spare:
                differ = gdstk.boolean(differ, spare, "not")
            size = area(differ)
        if size > 1e-6:
            left[name] = round(size, 4)
    return left


def _box(polygon, mirror=False):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    if mirror:
        x0, x1 = -x1, -x0
    return tuple(round(value, 4) for value in (x0, y0, x1, y1))


def _within(box, other):
    return (other[0] <= box[0] and box[2] <= other[2]
            and other[1] <= box[1] and box[3] <= other[3])


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def table(default_sizing_path):
    return sizing.load(default_sizing_path)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("capacitors")


@pytest.fixture(scope="module")
def cds_sw(table):
    return cds_sw_capacitors(table)


@pytest.fixture(scope="module")
def cds_sw_traced(cds_sw, folder):
    return read_back(cds_sw, folder)


@pytest.fixture(scope="module")
def sc_cmfb(table):
    return sc_cmfb_capacitors(table)


@pytest.fixture(scope="module")
def sc_cmfb_traced(sc_cmfb, folder):
    return read_back(sc_cmfb, folder)


@pytest.fixture(scope="module")
def with_ccm(table):
    changed = copy.deepcopy(table)
    changed["mim"]["ccm"] = dict(CCM)
    return changed


# ---------------------------------------------------------------------------
# cds_sw: counts and centroids against the sizing
# ---------------------------------------------------------------------------
CDS_SW_PLATES = [("cs", "xinn", "csp"), ("cs", "xinp", "csn"),
                 ("cf", "xinn", "outp"), ("cf", "xinp", "outn")]


@pytest.mark.parametrize("name, top, bottom", CDS_SW_PLATES,
                         ids=[f"{top}-{bottom}" for _, top, bottom in CDS_SW_PLATES])
def test_cds_sw_unit_count(table, cds_sw_traced, name, top, bottom):
    part = sizing.capacitor(table, name)
    units = capacitor_units(cds_sw_traced, top, bottom)
    assert len(units) == part.count
    for x0, y0, x1, y1 in units:
        assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (part.width, part.length)


@pytest.mark.parametrize("name, top, bottom", CDS_SW_PLATES,
                         ids=[f"{top}-{bottom}" for _, top, bottom in CDS_SW_PLATES])
def test_cds_sw_shares_one_centroid(table, cds_sw_traced, name, top, bottom):
    part = sizing.capacitor(table, name)
    middle = capacitors.centroid([box for unit_top, _, box in cds_sw_traced.units()
                                  if unit_top != "vss"])
    x, y = capacitors.centroid(capacitor_units(cds_sw_traced, top, bottom))
    assert abs(x - middle[0]) < part.width and abs(y - middle[1]) < part.length
    assert abs(x) < part.width


def test_cds_sw_dummy_ring_is_tied_to_vss(table, cds_sw_traced):
    units = cds_sw_traced.units()
    dummies = [box for top, bottom, box in units if (top, bottom) == ("vss", "vss")]
    untied = [(top, bottom) for top, bottom, _ in units
              if "vss" in (top, bottom) and (top, bottom) != ("vss", "vss")]
    rows, columns = sizing.capacitor(table, "cs").count, 4
    assert untied == []
    assert len(dummies) == 2 * (rows + 2) + 2 * columns
    core = [box for top, _, box in units if top != "vss"]
    assert min(box[0] for box in dummies) < min(box[0] for box in core)
    assert max(box[2] for box in dummies) > max(box[2] for box in core)
    assert min(box[1] for box in dummies) < min(box[1] for box in core)
    assert max(box[3] for box in dummies) > max(box[3] for box in core)


def test_cds_sw_has_no_unnamed_unit(cds_sw_traced):
    assert all(top and bottom for top, bottom, _ in cds_sw_traced.units())


# ---------------------------------------------------------------------------
# Mirror symmetry of the wiring
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("net, mate", [("xinn", "xinp"), ("csp", "csn"), ("outp", "outn"),
                                       ("vss", "vss")])
def test_cds_sw_sides_mirror_outside_the_bars(cds_sw, cds_sw_traced, net, mate):
    exempt = [cds_sw.bars[name] for name in (net, mate) if name in cds_sw.bars]
    assert asymmetry(cds_sw_traced.shapes(), net, mate, exempt) == {}


@pytest.mark.parametrize("net, mate", [("xinn", "xinp"), ("csp", "csn"), ("outp", "outn")])
def test_cds_sw_bars_of_a_pair_match(cds_sw, cds_sw_traced, net, mate):
    shapes = cds_sw_traced.shapes()
    first, second = cds_sw.bars[net], cds_sw.bars[mate]
    assert round(first[2] - first[0], 3) == round(second[2] - second[0], 3)
    assert (first[0], first[2]) == (-second[2], -second[0])
    assert round(abs(first[1] - second[1]), 3) == capacitors.BAR_PITCH

    def cuts_in(box, name):
        return sum(1 for cut in shapes[name].get("via2", []) + shapes[name].get("via3", [])
                   if box[1] <= _centre(cut)[1] <= box[3])

    assert cuts_in(first, net) == cuts_in(second, mate) == 2


@pytest.mark.xfail(strict=True, reason="a net with units on both sides crosses the axis, "
                   "where its mirror image would touch its partner; the pairs meet in bars "
                   "one pitch apart instead")
def test_cds_sw_sides_mirror_everywhere(cds_sw_traced):
    assert asymmetry(cds_sw_traced.shapes(), "xinn", "xinp", []) == {}


@pytest.mark.parametrize("net", sorted(SC_CMFB_PARTNER))
def test_sc_cmfb_sides_mirror(sc_cmfb_traced, net):
    assert asymmetry(sc_cmfb_traced.shapes(), net, SC_CMFB_PARTNER[net], []) == {}


# ---------------------------------------------------------------------------
# sc_cmfb: pairs and Ccm
# ---------------------------------------------------------------------------
SC_CMFB_PLATES = [("cc", "ccp", "cmc", "ccn", "cmc"), ("cr", "crtp", "crbp", "crtn", "crbn")]


@pytest.mark.parametrize("name, top, bottom, mate_top, mate_bottom", SC_CMFB_PLATES,
                         ids=[plates[0] for plates in SC_CMFB_PLATES])
def test_sc_cmfb_pairs_mirror_about_the_axis(table, sc_cmfb_traced, name, top, bottom,
                                             mate_top, mate_bottom):
    part = sizing.capacitor(table, name)
    plus = capacitor_units(sc_cmfb_traced, top, bottom)
    minus = capacitor_units(sc_cmfb_traced, mate_top, mate_bottom)
    assert len(plus) == len(minus) == part.count
    x_plus, y_plus = capacitors.centroid(plus)
    x_minus, y_minus = capacitors.centroid(minus)
    assert abs(x_plus + x_minus) < 1e-6 and abs(y_plus - y_minus) < 1e-6
    assert abs(x_plus) < part.width + channel_width(1)


def test_sc_cmfb_without_ccm_draws_none(table, sc_cmfb, sc_cmfb_traced):
    assert "ccm" not in table["mim"]
    assert "ccm" not in sc_cmfb.units
    assert capacitor_units(sc_cmfb_traced, "cmc", "vss") == []


def test_sc_cmfb_with_ccm_draws_it(with_ccm, folder):
    array = sc_cmfb_capacitors(with_ccm, name="sc_cmfb_with_ccm")
    traced = read_back(array, folder)
    units = capacitor_units(traced, "cmc", "vss")
    assert len(units) == CCM["count"]
    assert {(round(x1 - x0, 3), round(y1 - y0, 3)) for x0, y0, x1, y1 in units} \
        == {(CCM["w"], CCM["l"])}
    assert len(capacitor_units(traced, "ccp", "cmc")) == 1
    assert asymmetry(traced.shapes(), "cmc", "cmc", []) == {}


# ---------------------------------------------------------------------------
# Pins and outline
# ---------------------------------------------------------------------------
CDS_SW_METALS = {"xinn": "met4", "xinp": "met4", "csp": "met3", "csn": "met3",
                 "outp": "met3", "outn": "met3", "vss": "met3"}


def test_cds_sw_pins_sit_on_the_outline(cds_sw):
    x0, y0, x1, y1 = cds_sw.outline
    assert set(cds_sw.pins) == set(CDS_SW_METALS)
    for net, pins in cds_sw.pins.items():
        for pin in pins:
            assert pin.metal == CDS_SW_METALS[net]
            bx0, by0, bx1, by1 = pin.box
            assert x0 <= bx0 < bx1 <= x1 and y0 <= by0 < by1 <= y1
            assert by1 == y1 or by0 == y0 or bx0 == x0 or bx1 == x1, f"{net} pin is inside"


def test_sc_cmfb_pins_name_every_net(sc_cmfb):
    assert set(sc_cmfb.pins) == {"ccp", "ccn", "cmc", "crtp", "crtn", "crbp", "crbn", "vss"}
    x0, y0, x1, y1 = sc_cmfb.outline
    for net in ("ccp", "ccn", "cmc", "crtp", "crtn", "crbp", "crbn"):
        for pin in sc_cmfb.pins[net]:
            assert pin.box[3] == y1 or pin.box[1] == y0


def test_every_pin_label_names_its_net(cds_sw_traced, sc_cmfb_traced):
    for traced, nets in ((cds_sw_traced, set(CDS_SW_METALS)),
                         (sc_cmfb_traced, set(SC_CMFB_PARTNER) | {"ccn", "crtn", "crbn"})):
        assert set(traced.shapes()) == nets


def test_outline_holds_the_cell(cds_sw):
    (x0, y0), (x1, y1) = cds_sw.cell.bounding_box()
    assert cds_sw.outline == pytest.approx((x0, y0, x1, y1))
    assert cds_sw.area() == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-3)


# ---------------------------------------------------------------------------
# Sizing errors
# ---------------------------------------------------------------------------
def test_cds_sw_refuses_an_odd_count(table):
    changed = copy.deepcopy(table)
    changed["mim"]["cs"]["count"] = changed["mim"]["cf"]["count"] = 3
    with pytest.raises(LayoutError, match="even unit count"):
        cds_sw_capacitors(changed)


def test_cds_sw_refuses_unequal_units(table):
    changed = copy.deepcopy(table)
    changed["mim"]["cf"]["w"] = 6.0
    with pytest.raises(LayoutError, match="units differ"):
        cds_sw_capacitors(changed)


def test_rows_must_be_mirror_partners():
    rows = [["cs_p", "cf_p", "cs_n", "cf_n"]]
    with pytest.raises(LayoutError, match="mirror partners"):
        unit_array("bad", 5.0, 5.0, rows, CDS_SW_KINDS, CDS_SW_PARTNER,
                   {"top": "top", "bottom": "bottom"})


def test_half_row_with_two_top_plates_is_refused():
    kinds = [Kind("a", "p", "x"), Kind("b", "q", "y"), Kind("c", "p", "z"), Kind("d", "q", "w")]
    partner = {"p": "q", "q": "p", "x": "w", "w": "x", "y": "z", "z": "y"}
    with pytest.raises(LayoutError, match="mixes top plates"):
        unit_array("bad", 5.0, 5.0, [["a", "b", "c", "d"]], kinds, partner,
                   {"top": "top", "bottom": "bottom"})


def test_row_sequence_balances_a_and_b():
    for count in (2, 4, 6, 8):
        sequence = row_sequence(count)
        assert sequence.count("A") == sequence.count("B")


# ---------------------------------------------------------------------------
# MIM rules against the kit's KLayout deck
# ---------------------------------------------------------------------------
DECK_RULES = ["capm_width", "capm_space", "bottom_plate_space", "met3_over_capm",
              "capm_over_via3", "capm_via3_space", "capm_met3_space", "via3_space",
              "met3_over_via3", "met4_width", "met4_space",
              "met4_over_via3", "met4_wide_space", "met3_wide_space"]


@pytest.fixture(scope="module")
def deck_text(pdk_root):
    path = pdk_root / DECK
    if not path.is_file():
        pytest.fail(f"no DRC deck at {path}")
    return path.read_text()


@pytest.mark.parametrize("name", DECK_RULES)
def test_mim_rule_matches_the_deck(deck_text, name):
    kit_name = RULES[name].kit_name
    found = re.search(r"(\d+(?:\.\d+)?),\s*(?:euclidian|projection)\)[^\n]*?\.output\(\""
                      + re.escape(kit_name) + '"', deck_text)
    assert found, f"{kit_name} is not in the deck"
    assert float(found[1]) == rule(name)


def test_via3_size_matches_the_deck(deck_text):
    found = re.search(r"width\((\d+\.\d+), euclidian\)\.output\(\"via3\.1_a\"", deck_text)
    assert found and float(found[1]) == rule("via3_size")


def test_via3_one_way_enclosure_matches_the_deck(deck_text):
    # via3.5 takes its figure from an enclosure check a few lines above it.
    found = re.search(r"m3\.enclosing\(via3, (\d+\.\d+), projection\)", deck_text)
    assert found and float(found[1]) == rule("met3_over_via3_one_way")


# ---------------------------------------------------------------------------
# GDS files
# ---------------------------------------------------------------------------
def test_write_all_writes_both_cells(default_sizing_path, tmp_path):
    paths = capacitors.write_all(default_sizing_path, tmp_path)
    assert [path.name for path in paths] == ["cds_sw_capacitors.gds", "sc_cmfb_capacitors.gds"]
    for path in paths:
        top = gdstk.read_gds(str(path)).top_level()
        assert [cell.name for cell in top] == [path.stem]
