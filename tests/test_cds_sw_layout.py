# ===========================================================================
# test_cds_sw_layout.py
# cds_sw and sc_cmfb: capacitor arrays joined to their switch blocks
# ===========================================================================
import gdstk
import pytest
from test_capacitors import Traced, asymmetry, capacitor_units
from test_channel import fingerprint

from jiago import netlist, sizing
from jiago.checks.guard_ring import check_folder, declarations
from jiago.layout import build, capacitors
from jiago.layout.cds_sw import cds_sw
from jiago.layout.channel import PITCH
from jiago.layout.devices import parse_netlist
from jiago.layout.layers import layer
from jiago.layout.sc_cmfb import sc_cmfb

CELLS  = ("cds_sw", "sc_cmfb")
DRAW   = {"cds_sw": cds_sw, "sc_cmfb": sc_cmfb}
METALS = ("li1", "met1", "met2", "met3", "met4")

CDS_SW_PLATES  = [("cs", "xinn", "csp"), ("cs", "xinp", "csn"),
                  ("cf", "xinn", "outp"), ("cf", "xinp", "outn")]
SC_CMFB_PLATES = [("cc", "ccp", "cmc", "ccn", "cmc"), ("cr", "crtp", "crbp", "crtn", "crbn")]
PAIRS = {
    "cds_sw":  [("xinp", "xinn"), ("csp", "csn"), ("outp", "outn"), ("vss", "vss")],
    "sc_cmfb": [("ccp", "ccn"), ("crtp", "crtn"), ("crbp", "crbn"), ("cmc", "cmc"),
                ("vss", "vss")],
}
SHARED = {
    "cds_sw":  ["xinp", "xinn", "csp", "csn", "outp", "outn"],
    "sc_cmfb": ["ccp", "ccn", "cmc", "crtp", "crtn", "crbp", "crbn"],
}


# ---------------------------------------------------------------------------
# Nets traced through the written GDS
# ---------------------------------------------------------------------------
class Assembled(Traced):
    """Nets of an assembled cell, named by its met2 port labels and by the
    array's pins, which name the nets that are no port of the cell."""

    def __init__(self, cell, array):
        super().__init__(cell)
        for label in cell.labels:
            if (label.layer, label.texttype) == layer("met2.label").pair:
                self.name(label.text, "met2", tuple(label.origin))
        for net, pins in array.pins.items():
            for pin in pins:
                self.name(net, pin.metal, _middle(pin.box))

    def name(self, net, metal, point):
        index = self.owners(metal, [point])[0]
        assert index is not None, f"{net} at {point} lies on no {metal}"
        root = self.find((metal, index))
        assert self.names.setdefault(root, net) == net, \
            f"{net} and {self.names[root]} are shorted"

    def net_at(self, metal, point):
        index = self.owners(metal, [point])[0]
        return None if index is None else self.net((metal, index))


def _middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def _bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def _inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def table(default_sizing_path):
    return sizing.load(default_sizing_path)


@pytest.fixture(scope="module")
def built(default_sizing_path, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = build.write_all(default_sizing_path, folder)
    return folder, {path.stem: gdstk.read_gds(str(path)) for path in paths}


@pytest.fixture(scope="module")
def assemblies(table):
    return {name: DRAW[name](table) for name in CELLS}


@pytest.fixture(scope="module")
def traced(built, assemblies):
    return {name: Assembled(built[1][name].top_level()[0], assemblies[name].array)
            for name in CELLS}


@pytest.fixture(scope="module", params=CELLS)
def drawn(request, built, assemblies, traced):
    name = request.param
    return name, assemblies[name], built[1][name].top_level()[0], traced[name]


@pytest.fixture(scope="module")
def subcircuits(table):
    return {name: parse_netlist(netlist.render(name, table, "sizing"), name) for name in CELLS}


# ---------------------------------------------------------------------------
# Built from the committed sizing
# ---------------------------------------------------------------------------
def test_layout_writes_both_cells(built):
    _, libraries = built
    for name in CELLS:
        assert [cell.name for cell in libraries[name].top_level()] == [name]


def test_written_cell_is_the_drawn_one(drawn):
    _, assembly, cell, _ = drawn
    assert fingerprint(cell) == fingerprint(assembly.cell)


def test_same_sizing_draws_the_same_cell(table):
    for name in CELLS:
        assert fingerprint(DRAW[name](table).cell) == fingerprint(DRAW[name](table).cell)


# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------
def test_every_port_is_labelled_once_on_metal(drawn, subcircuits):
    name, _, cell, _ = drawn
    ports = subcircuits[name].ports
    found = {}
    for label in cell.labels:
        metal = next(metal for metal in METALS
                     if (label.layer, label.texttype) == layer(f"{metal}.label").pair)
        found.setdefault(label.text, []).append(metal)
        for purpose in (metal, f"{metal}.pin"):
            shapes = [_bounds(polygon) for polygon in cell.polygons
                      if (polygon.layer, polygon.datatype) == layer(purpose).pair]
            assert any(_inside(label.origin, box) for box in shapes), \
                f"{label.text} is not on {purpose}"
    assert sorted(found) == sorted(ports)
    assert all(len(metals) == 1 for metals in found.values()), found


def test_signal_pins_sit_on_the_bottom_edge(drawn):
    _, assembly, _, _ = drawn
    for net, pins in assembly.pins.items():
        for pin in pins:
            if net in ("vdd", "vss"):
                assert pin.metal == "met1"
            else:
                assert pin.metal == "met2" and pin.box[1] == assembly.outline[1], net


# ---------------------------------------------------------------------------
# Capacitors read back
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, top, bottom", CDS_SW_PLATES,
                         ids=[f"{top}-{bottom}" for _, top, bottom in CDS_SW_PLATES])
def test_cds_sw_unit_count_and_common_centroid(table, traced, name, top, bottom):
    part = sizing.capacitor(table, name)
    units = capacitor_units(traced["cds_sw"], top, bottom)
    assert len(units) == part.count
    for x0, y0, x1, y1 in units:
        assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (part.width, part.length)
    core = [box for unit_top, _, box in traced["cds_sw"].units() if unit_top != "vss"]
    middle = capacitors.centroid(core)
    x, y = capacitors.centroid(units)
    assert abs(x - middle[0]) < part.width and abs(y - middle[1]) < part.length
    assert abs(x) < part.width


@pytest.mark.parametrize("name, top, bottom, mate_top, mate_bottom", SC_CMFB_PLATES,
                         ids=[plates[0] for plates in SC_CMFB_PLATES])
def test_sc_cmfb_unit_count_and_mirrored_centroids(table, traced, name, top, bottom,
                                                   mate_top, mate_bottom):
    part = sizing.capacitor(table, name)
    plus = capacitor_units(traced["sc_cmfb"], top, bottom)
    minus = capacitor_units(traced["sc_cmfb"], mate_top, mate_bottom)
    assert len(plus) == len(minus) == part.count
    x_plus, y_plus = capacitors.centroid(plus)
    x_minus, y_minus = capacitors.centroid(minus)
    assert abs(x_plus + x_minus) < part.width and abs(y_plus - y_minus) < part.length
    assert abs(x_plus) < part.width + capacitors.channel_width(1)


def test_every_unit_has_named_plates(drawn):
    _, _, _, traced = drawn
    assert all(top and bottom for top, bottom, _ in traced.units())


# ---------------------------------------------------------------------------
# Joins between the array and the block
# ---------------------------------------------------------------------------
def test_shared_nets_reach_their_block_columns(drawn):
    name, assembly, _, traced = drawn
    levels = {}
    for route in assembly.routes:
        levels[route.net] = (route.column, route.level)
        levels.setdefault(assembly.partner.get(route.net, route.net),
                          (-route.column, route.level))
    assert sorted(levels) == sorted(SHARED[name])
    for net, point in levels.items():
        assert traced.net_at("met2", point) == net
        assert any(port == net and abs(x - point[0]) < 1e-6 for port, _, x in assembly.columns)


def test_levels_nest_outward(drawn):
    _, assembly, _, _ = drawn
    routes = assembly.routes
    for lower, upper in zip(routes, routes[1:]):
        assert upper.level > lower.level
        assert upper.column < lower.column


def test_block_end_columns_mirror_about_the_axis(drawn):
    _, assembly, _, _ = drawn
    for route in assembly.routes:
        mate = assembly.partner.get(route.net, route.net)
        assert (mate, "right", -route.column) in assembly.columns


def test_cmc_has_a_column_at_each_end(assemblies):
    assert sorted(side for port, side, _ in assemblies["sc_cmfb"].columns if port == "cmc") == \
        ["left", "right"]


# ---------------------------------------------------------------------------
# OTA inputs kept apart in the block
# ---------------------------------------------------------------------------
def test_ota_inputs_have_a_track_of_their_own(assemblies):
    block = assemblies["cds_sw"].block
    track = block.track_of("xinp")
    assert track is block.track_of("xinn") and sorted(track.nets) == ["xinn", "xinp"]
    xs = {}
    for pin in block.pins:
        xs.setdefault(pin.net, []).append(pin.x)
    for port, _, x in block.columns:
        xs.setdefault(port, []).append(x)
    quiet = [(min(xs[net]), max(xs[net])) for net in track.nets]
    for other in block.tracks:
        if abs(other.index - track.index) == 1:
            for net in other.nets:
                assert all(max(xs[net]) < low or min(xs[net]) > high for low, high in quiet), net


def test_ota_input_columns_are_flanked_by_vss(assemblies, traced, built):
    assembly = assemblies["cds_sw"]
    cell = built[1]["cds_sw"].top_level()[0]
    rail = assembly.pins["vss"][0].box
    vias = [_middle(_bounds(polygon)) for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer("via1").pair]
    middle = (assembly.block_box[1] + assembly.block_box[3]) / 2
    for net in ("xinp", "xinn"):
        x = next(x for port, _, x in assembly.columns if port == net)
        for side in (-1, 1):
            index = traced["cds_sw"].owners("met2", [(x + side * PITCH, middle)])[0]
            assert index is not None, f"no column beside {net}"
            region = traced["cds_sw"].regions["met2"][index]
            tied = [via for via in vias if _inside(via, rail)
                    and gdstk.inside([via], [region])[0]]
            assert tied, f"the column beside {net} is not tied to the vss rail"


# ---------------------------------------------------------------------------
# Mirror symmetry of the capacitor wiring
# ---------------------------------------------------------------------------
def _exempt(name, assembly, net, mate, with_bars=True):
    boxes = [assembly.block_box]
    if with_bars:
        boxes += [assembly.array.bars[one] for one in (net, mate)
                  if name == "cds_sw" and one in assembly.array.bars]
    return boxes


@pytest.mark.parametrize("name, net, mate", [(name, net, mate) for name in CELLS
                                             for net, mate in PAIRS[name]],
                         ids=[f"{name}-{net}" for name in CELLS for net, _ in PAIRS[name]])
def test_sides_mirror_outside_the_block(assemblies, traced, name, net, mate):
    exempt = _exempt(name, assemblies[name], net, mate)
    assert asymmetry(traced[name].shapes(), net, mate, exempt) == {}


@pytest.mark.xfail(strict=True, reason="a net with units on both sides crosses the axis, "
                   "where its mirror image would touch its partner; the pairs meet in bars "
                   "one pitch apart instead")
def test_cds_sw_sides_mirror_in_the_bars_too(assemblies, traced):
    exempt = _exempt("cds_sw", assemblies["cds_sw"], "xinp", "xinn", with_bars=False)
    assert asymmetry(traced["cds_sw"].shapes(), "xinp", "xinn", exempt) == {}


# ---------------------------------------------------------------------------
# Outline and area
# ---------------------------------------------------------------------------
def test_outline_and_area_are_those_of_the_gds(drawn):
    _, assembly, cell, _ = drawn
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert assembly.outline == pytest.approx((x0, y0, x1, y1))
    assert assembly.area() == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-3)


def test_outline_holds_the_array_over_the_block(drawn):
    _, assembly, _, _ = drawn
    x0, y0, x1, y1 = assembly.outline
    ax0, ay0, ax1, ay1 = assembly.array.outline
    bx0, by0, bx1, by1 = assembly.block_box
    assert x0 <= min(ax0, bx0) and max(ax1, bx1) <= x1
    assert y0 == by0 and by1 < ay0 and ay1 <= y1


# ---------------------------------------------------------------------------
# Guard rings
# ---------------------------------------------------------------------------
def test_cells_declare_no_ring_and_draw_none(table, built):
    folder, _ = built
    declared = declarations(table)
    assert declared["cds_sw"] == [] and declared["sc_cmfb"] == []
    verdicts = [verdict for verdict in check_folder(folder, declared) if verdict.cell in CELLS]
    assert [(verdict.cell, verdict.ring, verdict.faults) for verdict in verdicts] == \
        [("cds_sw", "", []), ("sc_cmfb", "", [])]
