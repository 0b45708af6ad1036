# ===========================================================================
# input_pair.py
# Common-centroid NMOS input pair with tail and guard ring
# ===========================================================================
"""Rows, from the bottom: the lower pair row (B A A B), the tail row and the
upper pair row (A B B A). Each letter is a unit of two fingers sharing a
drain, so both devices have the same centroid in x and y. The drawing is
symmetric under a half turn, which maps M1 onto M2, inp onto inn and d1 onto
d2, so every parasitic of one side has its twin on the other."""

import gdstk

from jiago import sizing
from jiago.layout.layers import rule, snap
from jiago.layout.primitives import (Drawing, LayoutError, cut, dummy_island, finger_row,
                                     guard_ring, row_length, strap_gap, strap_height,
                                     tie_strap)

UNIT_PATTERN = ["A", "A", "B", "B", "B", "B", "A", "A"]
TRACK_WIDTH = 0.30
COLUMN_WIDTH = 0.40
COLUMN_PITCH = 0.80
CHANNEL_SPACE = 0.35
RING_CLEARANCE = 0.60
RING_WIDTH = 0.41
RING_PITCH = 0.50
RING_KIND = "p"


def unit_pattern(fingers):
    """Gate labels of the upper row; the lower row swaps A and B."""
    if fingers % 8:
        raise LayoutError(f"{fingers} fingers do not fill two ABBA rows")
    return UNIT_PATTERN * (fingers // 8)


def swapped(labels):
    return [{"A": "B", "B": "A"}.get(label, label) for label in labels]


def pair_region_nets(labels):
    nets = []
    for index in range(len(labels) + 1):
        if index % 2 == 0:
            nets.append("tail")
        else:
            nets.append("d1" if labels[index - 1] == "A" else "d2")
    return nets


def tail_region_nets(fingers):
    nets = ["vss"]
    for index in range(1, fingers + 2):
        nets.append("vss" if (index - 1) % 2 == 0 else "tail")
    nets.append("vss")
    return nets


def centroid(row_labels, rows, label):
    """Mean finger centre of one device over the drawn rows."""
    xs, ys = [], []
    for labels, row in zip(row_labels, rows):
        for gate_label, (x0, x1) in zip(labels, row.gates):
            if gate_label == label:
                xs.append((x0 + x1) / 2)
                ys.append(row.y0 + row.width / 2)
    if not xs:
        raise LayoutError(f"no finger of {label}")
    return sum(xs) / len(xs), sum(ys) / len(ys)


def input_pair(sizes, name="input_pair"):
    """Draw the cell from an `InputPair` sizing; returns the cell and a
    dictionary of where things were placed, for tests and upper cells."""
    cell = gdstk.Cell(name)
    drawing = Drawing(cell)
    pair, tail = sizes.m1, sizes.mt
    upper_labels = unit_pattern(pair.fingers)
    lower_labels = swapped(upper_labels)
    tail_labels = ["dummy"] + ["T"] * tail.fingers + ["dummy"]

    # ---------------------------------------------------------------------
    # Row placement
    # ---------------------------------------------------------------------
    channel = snap(2 * strap_gap() + 2 * strap_height() + CHANNEL_SPACE)
    island = row_length(1, pair.length)
    pair_length = row_length(len(upper_labels), pair.length)
    tail_length = row_length(len(tail_labels), tail.length)
    pair_block = snap(pair_length + 2 * (island + rule("diff_space")))
    width_all = max(pair_block, tail_length)
    block_x0 = snap((width_all - pair_block) / 2)
    pair_x0 = snap(block_x0 + island + rule("diff_space"))
    tail_x0 = snap((width_all - tail_length) / 2)
    lower_y0 = 0.0
    tail_y0 = snap(lower_y0 + pair.width + channel)
    upper_y0 = snap(tail_y0 + tail.width + channel)

    straps = {"A": "top", "B": "bottom"}
    lower = finger_row(drawing, pair_x0, lower_y0, pair.width, pair.length, lower_labels, straps)
    upper = finger_row(drawing, pair_x0, upper_y0, pair.width, pair.length, upper_labels, straps)
    tail_row = finger_row(drawing, tail_x0, tail_y0, tail.width, tail.length, tail_labels,
                          {"T": "both", "dummy": "top"}, strap_metal1={"T"})
    left_dummy, right_dummy = tail_row.straps_of("dummy", "top")
    tie_strap(drawing, tail_row, left_dummy, 0)
    tie_strap(drawing, tail_row, right_dummy, len(tail_row.regions) - 1)

    islands = []
    implant = rule("implant_over_diff")
    for row, side in ((lower, "bottom"), (upper, "top")):
        for x0 in (block_x0, snap(pair_x0 + pair_length + rule("diff_space"))):
            islands.append(dummy_island(drawing, x0, row.y0, pair.width, pair.length, side))
        # one implant over the row and its dummies, so no narrow gap is left
        drawing.rect("nsdm", block_x0 - implant, row.y0 - implant,
                     block_x0 + pair_block + implant, row.y1 + implant)

    # ---------------------------------------------------------------------
    # Source and drain tracks on met2
    # ---------------------------------------------------------------------
    edge_left = -rule("implant_over_diff")
    edge_right = snap(width_all + rule("implant_over_diff"))
    column = {
        "tail_left":  snap(edge_left - COLUMN_PITCH / 2),
        "d1":         snap(edge_left - 1.5 * COLUMN_PITCH),
        "inp":        snap(edge_left - 2.5 * COLUMN_PITCH),
        "tail_right": snap(edge_right + COLUMN_PITCH / 2),
        "d2":         snap(edge_right + 1.5 * COLUMN_PITCH),
        "inn":        snap(edge_right + 2.5 * COLUMN_PITCH),
    }
    reach = {"tail": ("tail_left", "tail_right"), "d1": ("d1",), "d2": ("d2",), "vss": ()}

    tracks = {}
    pair_order = ["d2", "tail", "d1"]
    for row_name, row, labels in (("lower", lower, lower_labels), ("upper", upper, upper_labels)):
        nets = pair_region_nets(labels)
        tracks.update(_tracks(drawing, row, nets, pair_order, reach, column, row_name))
    tracks.update(_tracks(drawing, tail_row, tail_region_nets(tail.fingers),
                          ["vss", "tail", "vss"], reach, column, "tail"))

    # ---------------------------------------------------------------------
    # Vertical met3 columns for the tail node and the drains
    # ---------------------------------------------------------------------
    for name_of_column in ("tail_left", "tail_right", "d1", "d2"):
        net = "tail" if name_of_column.startswith("tail") else name_of_column
        ys = [y for (track_net, y) in tracks.values() if track_net == net]
        x = column[name_of_column]
        for y in ys:
            cut(drawing, "via2", x, y)
        half = COLUMN_WIDTH / 2
        column[name_of_column + "_box"] = drawing.rect(
            "met3", x - half, min(ys) - half, x + half, max(ys) + half)

    # ---------------------------------------------------------------------
    # Gate buses on met1
    # ---------------------------------------------------------------------
    half = TRACK_WIDTH / 2
    buses = {}
    buses["inp_top"] = _bus(drawing, upper.straps_of("A", "top"), column["inp"] - half, None)
    buses["inp_mid"] = _bus(drawing, lower.straps_of("A", "top"), column["inp"] - half, None)
    buses["inn_mid"] = _bus(drawing, upper.straps_of("B", "bottom"), None, column["inn"] + half)
    buses["inn_bottom"] = _bus(drawing, lower.straps_of("B", "bottom"), None, column["inn"] + half)
    inp_column = drawing.rect("met1", column["inp"] - half, buses["inp_mid"][1],
                              column["inp"] + half, buses["inp_top"][3])
    inn_column = drawing.rect("met1", column["inn"] - half, buses["inn_bottom"][1],
                              column["inn"] + half, buses["inn_mid"][3])

    # ---------------------------------------------------------------------
    # Guard ring, tied to vss
    # ---------------------------------------------------------------------
    x0, y0, x1, y1 = _extent(cell)
    ring = guard_ring(drawing, (x0 - RING_CLEARANCE, y0 - RING_CLEARANCE,
                                x1 + RING_CLEARANCE, y1 + RING_CLEARANCE),
                      width=RING_WIDTH, pitch=RING_PITCH, kind=RING_KIND)
    ring_left = snap(ring.outer[0] + ring.width / 2)
    ring_right = snap(ring.outer[2] - ring.width / 2)
    for track_net, y in tracks.values():
        if track_net == "vss":
            drawing.rect("met2", ring_left - 0.1 - rule("via1_size") / 2, y - half,
                         ring_right + 0.1 + rule("via1_size") / 2, y + half)
            cut(drawing, "via1", ring_left, y)
            cut(drawing, "via1", ring_right, y)
    for row, bar in islands:
        bx0, by0, bx1, by1 = bar
        if bx0 < width_all / 2:
            drawing.rect("li1", ring_left, by0, bx1, by1)
        else:
            drawing.rect("li1", bx0, by0, ring_right, by1)

    # ---------------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------------
    drawing.pin("inp", "met1", inp_column)
    drawing.pin("inn", "met1", inn_column)
    drawing.pin("d1", "met3", column["d1_box"])
    drawing.pin("d2", "met3", column["d2_box"])
    drawing.pin("bn", "met1", tail_row.straps_of("T", "top")[0].met1)
    ring_m1 = (rule("mcon_size") + 2 * rule("met1_over_mcon_one_way")) / 2
    drawing.pin("vss", "met1", (ring.inner[0], ring.outer[1] + ring.width / 2 - ring_m1,
                                ring.inner[2], ring.outer[1] + ring.width / 2 + ring_m1))

    placed = {
        "rows": {"lower": lower, "tail": tail_row, "upper": upper},
        "labels": {"lower": lower_labels, "tail": tail_labels, "upper": upper_labels},
        "ring": ring,
        "columns": column,
        "tracks": tracks,
    }
    return cell, placed


def guard_rings(design, source="sizing"):
    """The rings drawn from a loaded sizing, by cell, as the guard-ring
    check reads them: name, kind, tap width, contact pitch and the box
    (x0, y0, x1, y1) in um that the tap leaves clear."""
    cell, placed = input_pair(sizing.input_pair(design, source=source))
    ring = placed["ring"]
    return {cell.name: [{"name": "guard", "kind": RING_KIND, "width": ring.width,
                         "pitch": RING_PITCH, "guards": list(ring.inner)}]}


def _tracks(drawing, row, nets, order, reach, column, key):
    """Draw met2 tracks over a row and the via1 cuts to their regions."""
    count = len(order)
    if row.width / (count + 1) - TRACK_WIDTH < rule("met2_space"):
        raise LayoutError(f"finger width {row.width} um leaves no room for {count} met2 tracks")
    placed = {}
    half = TRACK_WIDTH / 2
    for index, net in enumerate(order):
        y = snap(row.y0 + row.width * (index + 1) / (count + 1))
        xs = [row.region_centre(region) for region, region_net in enumerate(nets)
              if region_net == net and row.region_met1[region] is not None]
        if not xs:
            raise LayoutError(f"no region of net {net} in a row")
        for x in xs:
            cut(drawing, "via1", x, y)
        ends = [column[name] for name in reach[net]]
        x0 = min(xs + ends) - 0.1 - rule("via2_size") / 2
        x1 = max(xs + ends) + 0.1 + rule("via2_size") / 2
        drawing.rect("met2", x0, y - half, x1, y + half)
        placed[(key, index)] = (net, y)
    return placed


def _bus(drawing, straps, x_from, x_to):
    """A met1 bus through the met1 of `straps`, out to a column edge."""
    if not straps:
        raise LayoutError("a gate bus has no straps")
    y0 = straps[0].met1[1]
    y1 = straps[0].met1[3]
    x0 = min(strap.met1[0] for strap in straps)
    x1 = max(strap.met1[2] for strap in straps)
    if x_from is not None:
        x0 = min(x0, x_from)
    if x_to is not None:
        x1 = max(x1, x_to)
    return drawing.rect("met1", x0, y0, x1, y1)


def _extent(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return snap(x0), snap(y0), snap(x1), snap(y1)
