# ===========================================================================
# test_input_pair.py
# Common-centroid placement of the input pair
# ===========================================================================
from dataclasses import replace

import gdstk
import pytest

from jiago.layout.input_pair import (CHANNEL_SPACE, COLUMN_PITCH, RING_CLEARANCE, RING_WIDTH,
                                     TRACK_WIDTH, centroid, input_pair, swapped, unit_pattern)
from jiago.layout.layers import GRID, layer, rule, snap_up
from jiago.layout.primitives import LayoutError

PAIR_ROWS = ("lower", "upper")


def centroid_offset(labels, rows, first="A", second="B"):
    """Distance between two devices' centroids, in x and in y."""
    first_x, first_y = centroid(labels, rows, first)
    second_x, second_y = centroid(labels, rows, second)
    return abs(first_x - second_x), abs(first_y - second_y)


@pytest.fixture(scope="module")
def placed(default_pair):
    _, placed = input_pair(default_pair)
    return placed


@pytest.fixture(scope="module")
def arrays(placed):
    labels = [list(placed["labels"][name]) for name in PAIR_ROWS]
    rows = [placed["rows"][name] for name in PAIR_ROWS]
    return labels, rows


def finger_pitch(row):
    return row.gates[1][0] - row.gates[0][0]


def contacted_row_length(fingers, length):
    end = rule("licon_gate_space") + rule("licon_size") + rule("diff_over_licon_one_way")
    inner = 2 * rule("licon_gate_space") + rule("licon_size")
    return 2 * end + fingers * length + (fingers - 1) * inner


def expected_outline(sizes):
    """Width and height of the drawn cell from the sizing and the drawing rules."""
    pair, tail = sizes.m1, sizes.mt

    # gate strap and its gap to the diffusion
    strap = snap_up(rule("licon_size") + 2 * rule("poly_over_licon_one_way"))
    gap = snap_up(max(rule("poly_diff_space"),
                      rule("poly_licon_diff_space") - rule("poly_over_licon_one_way"),
                      rule("li_space") + rule("li_over_licon_one_way")
                      - rule("diff_over_licon_one_way")))
    ring = RING_CLEARANCE + RING_WIDTH + rule("implant_over_diff")

    # three rows, two channels, outer straps and the ring
    channel = 2 * (gap + strap) + CHANNEL_SPACE
    height = 2 * pair.width + tail.width + 2 * channel + 2 * (gap + strap) + 2 * ring

    # widest row, gate columns on met1 and the ring
    pair_block = (contacted_row_length(pair.fingers, pair.length)
                  + 2 * (contacted_row_length(1, pair.length) + rule("diff_space")))
    tail_row = contacted_row_length(tail.fingers + 2, tail.length)
    columns = rule("implant_over_diff") + 2.5 * COLUMN_PITCH + TRACK_WIDTH / 2
    width = max(pair_block, tail_row) + 2 * columns + 2 * ring
    return width, height


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------
def test_cell_is_drawn(default_pair):
    cell, placed = input_pair(default_pair)
    assert cell.polygons
    assert set(placed["rows"]) == {"lower", "tail", "upper"}


def test_finger_count_matches_sizing(placed, default_pair):
    labels = placed["labels"]["lower"] + placed["labels"]["upper"]
    assert labels.count("A") == default_pair.m1.fingers
    assert labels.count("B") == default_pair.m2.fingers
    assert placed["labels"]["tail"].count("T") == default_pair.mt.fingers


def test_default_pair_shares_one_centroid(arrays):
    labels, rows = arrays
    offset_x, offset_y = centroid_offset(labels, rows)
    assert offset_x <= GRID
    assert offset_y <= GRID


def test_centroid_offset_is_symmetric(arrays):
    labels, rows = arrays
    assert centroid_offset(labels, rows, "A", "B") == centroid_offset(labels, rows, "B", "A")


def test_every_mcon_lies_in_li1_and_met1(default_pair):
    cell, _ = input_pair(default_pair)
    on = {name: [polygon for polygon in cell.polygons
                 if (polygon.layer, polygon.datatype) == layer(name).pair]
          for name in ("mcon", "li1", "met1")}
    grown = gdstk.offset(on["mcon"], rule("met1_over_mcon"), join="miter", use_union=False)

    assert gdstk.boolean(on["mcon"], on["li1"], "not") == []
    assert gdstk.boolean(grown, on["met1"], "not") == []


# ---------------------------------------------------------------------------
# Cell outline
# ---------------------------------------------------------------------------
def test_cell_outline_follows_sizing(default_pair):
    cell, _ = input_pair(default_pair)
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = expected_outline(default_pair)

    assert x1 - x0 == pytest.approx(width, rel=0.02)
    assert y1 - y0 == pytest.approx(height, rel=0.02)
    assert (x1 - x0) * (y1 - y0) == pytest.approx(width * height, rel=0.02)


# ---------------------------------------------------------------------------
# Deliberately unbalanced arrays
# ---------------------------------------------------------------------------
def test_swapped_labels_in_upper_row_move_x(arrays):
    labels, rows = arrays
    upper = labels[1]
    assert upper == ["A", "A", "B", "B", "B", "B", "A", "A"]
    shifted = [labels[0], ["A", "B", "A", "B", "B", "B", "A", "A"]]
    offset_x, offset_y = centroid_offset(shifted, rows)
    assert offset_x > GRID
    assert offset_y <= GRID


def test_swapped_labels_across_rows_move_y(arrays):
    # Trading one finger between the rows keeps every x the same and moves
    # only the y centroids.
    labels, rows = arrays
    lower, upper = list(labels[0]), list(labels[1])
    assert (lower[3], upper[3]) == ("A", "B")
    lower[3], upper[3] = "B", "A"
    offset_x, offset_y = centroid_offset([lower, upper], rows)
    assert offset_x <= GRID
    assert offset_y > GRID


@pytest.mark.parametrize("direction", [1, -1], ids=["right", "left"])
def test_one_finger_moved_by_a_pitch(arrays, direction):
    labels, rows = arrays
    upper = rows[1]
    index = labels[1].index("A")
    step = direction * finger_pitch(upper)
    gates = list(upper.gates)
    gates[index] = (gates[index][0] + step, gates[index][1] + step)
    moved = [rows[0], replace(upper, gates=gates)]

    offset_x, _ = centroid_offset(labels, moved)
    fingers = labels[0].count("A") + labels[1].count("A")
    assert offset_x > GRID
    assert offset_x == pytest.approx(abs(step) / fingers)


# ---------------------------------------------------------------------------
# Unit pattern
# ---------------------------------------------------------------------------
def test_unit_pattern_repeats():
    assert unit_pattern(16) == ["A", "A", "B", "B", "B", "B", "A", "A"] * 2


@pytest.mark.parametrize("fingers", [4, 12])
def test_unit_pattern_needs_multiple_of_eight(fingers):
    with pytest.raises(LayoutError):
        unit_pattern(fingers)


def test_swapped_leaves_other_labels():
    assert swapped(["dummy", "A", "B", "T"]) == ["dummy", "B", "A", "T"]


def test_centroid_of_absent_device_raises(arrays):
    labels, rows = arrays
    with pytest.raises(LayoutError):
        centroid(labels, rows, "C")
