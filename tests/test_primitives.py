# ===========================================================================
# test_primitives.py
# MOSFET rows, drawing helper and guard rings
# ===========================================================================
import itertools

import gdstk
import pytest

from jiago.layout.layers import layer, rule, snap_up
from jiago.layout.primitives import Drawing, LayoutError, guard_ring, mosfet, strap_height


def shapes(cell, name):
    pair = layer(name).pair
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == pair]


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def inside(inner, outer):
    return (inner[0] >= outer[0] and inner[1] >= outer[1]
            and inner[2] <= outer[2] and inner[3] <= outer[3])


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def uncovered(cell, cut, metal, enclosure=0.0):
    """Parts of the cuts, grown by `enclosure`, that the metal leaves bare."""
    cuts = shapes(cell, cut)
    if enclosure:
        cuts = gdstk.offset(cuts, enclosure, join="miter", use_union=False)
    return gdstk.boolean(cuts, shapes(cell, metal), "not")


def least_space(boxes):
    gaps = []
    for first, second in itertools.combinations(boxes, 2):
        gap_x = max(second[0] - first[2], first[0] - second[2])
        gap_y = max(second[1] - first[3], first[1] - second[3])
        gaps.append(max(gap_x, gap_y))
    return min(gaps)


# ---------------------------------------------------------------------------
# Drawing helper
# ---------------------------------------------------------------------------
def test_rect_corners_in_either_order():
    cell = gdstk.Cell("rect")
    drawing = Drawing(cell)
    forward = drawing.rect("met1", 0.0, 0.0, 1.0, 0.5)
    backward = drawing.rect("met1", 1.0, 0.5, 0.0, 0.0)
    assert forward == backward == (0.0, 0.0, 1.0, 0.5)


def test_rect_snaps_to_grid():
    drawing = Drawing(gdstk.Cell("rect"))
    assert drawing.rect("met1", 0.0012, 0.0, 0.2826, 0.1) == (0.0, 0.0, 0.285, 0.1)


def test_empty_rect_raises():
    drawing = Drawing(gdstk.Cell("rect"))
    with pytest.raises(LayoutError):
        drawing.rect("met1", 0.0, 0.0, 0.002, 1.0)


# ---------------------------------------------------------------------------
# MOSFET
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def four_fingers():
    return mosfet("m", width=2.0, length=0.5, fingers=4)


def test_mosfet_row(four_fingers):
    _, row = four_fingers
    assert len(row.gates) == 4
    assert row.width == 2.0
    assert all(round(x1 - x0, 6) == 0.5 for x0, x1 in row.gates)


def test_mosfet_has_one_diffusion(four_fingers):
    cell, _ = four_fingers
    assert len(shapes(cell, "diff")) == 1


def test_mosfet_gate_fingers_cross_diffusion(four_fingers):
    cell, row = four_fingers
    diff = shapes(cell, "diff")
    diff_box = box(diff[0])
    crossing = [poly for poly in shapes(cell, "poly") if gdstk.boolean(poly, diff, "and")]
    assert len(crossing) == 4
    for poly in crossing:
        x0, y0, x1, y1 = box(poly)
        assert y0 < diff_box[1] and y1 > diff_box[3]


def test_mosfet_total_gate_width(four_fingers):
    cell, _ = four_fingers
    channel = gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")
    assert area(channel) / 0.5 == pytest.approx(4 * 2.0)


def test_mosfet_contact_columns(four_fingers):
    cell, _ = four_fingers
    diff_box = box(shapes(cell, "diff")[0])
    cuts = [box(cut) for cut in shapes(cell, "licon1") if inside(box(cut), diff_box)]
    columns = {round(cut[0], 6) for cut in cuts}
    assert len(columns) == 4 + 1


@pytest.mark.parametrize("fingers", [0, -1])
def test_mosfet_without_fingers_raises(fingers):
    with pytest.raises(LayoutError):
        mosfet("m", width=2.0, length=0.5, fingers=fingers)


def test_mosfet_one_finger():
    _, row = mosfet("m", width=2.0, length=0.5, fingers=1)
    assert len(row.gates) == 1


@pytest.mark.parametrize("width, length", [(0.145, 0.5), (2.0, 0.145)])
def test_mosfet_under_minimum_raises(width, length):
    with pytest.raises(LayoutError):
        mosfet("m", width=width, length=length, fingers=2)


def test_mosfet_at_minimum_length():
    _, row = mosfet("m", width=2.0, length=0.15, fingers=2)
    assert all(round(x1 - x0, 6) == 0.15 for x0, x1 in row.gates)


def test_mosfet_contact_limits_width():
    # A diffusion narrower than one licon1 and its licon.5c enclosure cannot
    # be contacted, so 0.29 um is the least width that draws.
    least = rule("licon_size") + 2 * rule("diff_over_licon_one_way")
    _, row = mosfet("m", width=least, length=0.15, fingers=1)
    assert row.width == pytest.approx(least)
    with pytest.raises(LayoutError):
        mosfet("m", width=least - 0.005, length=0.15, fingers=1)


def test_gate_strap_is_one_contact_high(four_fingers):
    cell, row = four_fingers
    expected = snap_up(rule("licon_size") + 2 * rule("poly_over_licon_one_way"))
    bars = [box(poly) for poly in shapes(cell, "poly") if box(poly)[1] > row.y1]

    assert strap_height() == pytest.approx(expected)
    assert len(bars) == 1
    assert bars[0][3] - bars[0][1] == pytest.approx(expected)


@pytest.mark.parametrize("width", [1.8, 3.31, 3.555, 3.99])
def test_mosfet_mcon_lies_in_li1_and_met1(width):
    # At 3.555 um the mcon column is taller than the licon column's li1 strip.
    cell, _ = mosfet("m", width=width, length=0.3, fingers=2)
    assert uncovered(cell, "mcon", "li1") == []
    assert uncovered(cell, "mcon", "met1", rule("met1_over_mcon")) == []


def test_pmos_gets_nwell():
    cell, _ = mosfet("m", width=1.0, length=0.5, fingers=2, implant="psdm")
    well = box(shapes(cell, "nwell")[0])
    assert inside(box(shapes(cell, "diff")[0]), well)


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------
INNER = (0.0, 0.0, 3.0, 2.0)


def ring_cell(width=0.41, pitch=0.5, inner=INNER):
    cell = gdstk.Cell("ring")
    ring = guard_ring(Drawing(cell), inner, width=width, pitch=pitch)
    return cell, ring


def contact_count(width=0.41, pitch=0.5):
    cell, _ = ring_cell(width, pitch)
    return len(shapes(cell, "licon1"))


def test_ring_tap_is_one_polygon_with_one_hole():
    cell, ring = ring_cell()
    merged = gdstk.boolean(shapes(cell, "tap"), [], "or")
    assert len(merged) == 1

    x0, y0, x1, y1 = ring.outer
    outer_area = (x1 - x0) * (y1 - y0)
    inner_area = (INNER[2] - INNER[0]) * (INNER[3] - INNER[1])
    assert merged[0].area() == pytest.approx(outer_area - inner_area)


def test_ring_leaves_inner_box_clear():
    cell, ring = ring_cell()
    merged = gdstk.boolean(shapes(cell, "tap"), [], "or")
    clear = [(1.5, 1.0), (0.01, 0.01), (2.99, 1.99)]
    assert not any(gdstk.inside(clear, merged))

    half = ring.width / 2
    x0, y0, x1, y1 = ring.outer
    sides = [(1.5, y0 + half), (1.5, y1 - half), (x0 + half, 1.0), (x1 - half, 1.0)]
    assert all(gdstk.inside(sides, merged))


def test_ring_contacts_lie_in_tap():
    cell, _ = ring_cell()
    merged = gdstk.boolean(shapes(cell, "tap"), [], "or")
    cuts = shapes(cell, "licon1")
    assert gdstk.boolean(cuts, merged, "not") == []


def test_ring_contacts_keep_their_space():
    cell, _ = ring_cell(pitch=0.2)
    cuts = [box(cut) for cut in shapes(cell, "licon1")]
    assert least_space(cuts) >= rule("licon_space") - 1e-9


# Inner boxes whose sides leave the contact rows little slack at the corners
CORNER_INNERS = [INNER, (0.0, 0.0, 3.0, 2.29)]
CORNER_IDS = ["3x2", "3x2.29"]


@pytest.mark.parametrize("inner", CORNER_INNERS, ids=CORNER_IDS)
@pytest.mark.parametrize("width", [0.41, 0.8])
def test_ring_cuts_lie_in_their_metal(inner, width):
    cell, _ = ring_cell(width=width, inner=inner)
    assert uncovered(cell, "licon1", "li1") == []
    assert uncovered(cell, "mcon", "li1") == []
    assert uncovered(cell, "mcon", "met1", rule("met1_over_mcon")) == []


@pytest.mark.parametrize("inner", CORNER_INNERS, ids=CORNER_IDS)
def test_ring_mcons_keep_their_space(inner):
    cell, _ = ring_cell(inner=inner)
    cuts = [box(cut) for cut in shapes(cell, "mcon")]
    assert least_space(cuts) >= rule("mcon_space") - 1e-9


def test_ring_under_minimum_width_raises():
    least = rule("licon_size") + 2 * rule("diff_over_licon")
    with pytest.raises(LayoutError):
        ring_cell(width=least - 0.005)


def test_ring_at_minimum_width():
    least = rule("licon_size") + 2 * rule("diff_over_licon")
    _, ring = ring_cell(width=least)
    assert ring.width == pytest.approx(least)


def test_larger_pitch_gives_fewer_contacts():
    assert contact_count(pitch=1.0) < contact_count(pitch=0.5) < contact_count(pitch=0.34)


def test_pitch_under_contact_space_is_clamped():
    clamped = rule("licon_size") + rule("licon_space")
    assert contact_count(pitch=0.2) == contact_count(pitch=clamped)


def test_wider_ring_gives_more_contacts():
    assert contact_count(width=0.8) > contact_count(width=0.41)
