# ===========================================================================
# primitives.py
# gdstk MOSFET rows, taps and guard rings
# ===========================================================================
import math
from dataclasses import dataclass, field

import gdstk

from jiago.layout.layers import layer, rule, snap, snap_up


class LayoutError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Drawing helper
# ---------------------------------------------------------------------------
class Drawing:
    """Rectangles and labels written into one gdstk cell."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {name} rectangle at ({x0}, {y0})")
        target = layer(name)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1),
                                      layer=target.layer, datatype=target.datatype))
        return (x0, y0, x1, y1)

    def pin(self, text, metal, box):
        """Pin shape and label of a port, both on the given metal."""
        x0, y0, x1, y1 = box
        self.rect(f"{metal}.pin", x0, y0, x1, y1)
        label = layer(f"{metal}.label")
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=label.layer, texttype=label.datatype))


def cut_positions(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    span = stop - start
    count = int(math.floor((span + space) / (size + space) + 1e-9))
    if count < 1:
        raise LayoutError(f"no room for a {size} um cut in {span:.3f} um")
    used = count * size + (count - 1) * space
    first = snap(start + (span - used) / 2)
    return [snap(first + index * (size + space)) for index in range(count)]


def cut(drawing, name, x, y):
    """A square via cut centred on (x, y); the caller draws its landings."""
    half = rule(f"{name}_size") / 2
    return drawing.rect(name, x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------------------
# Finger rows
# ---------------------------------------------------------------------------
@dataclass
class Strap:
    """A contacted poly strap joining a group of gate fingers."""
    gate_label: str
    side: str
    poly: tuple
    li: tuple
    met1: tuple = None


@dataclass
class Row:
    """Where a drawn finger row put its regions, gates and straps."""
    x0: float
    y0: float
    width: float
    regions: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    region_li: list = field(default_factory=list)
    region_met1: list = field(default_factory=list)
    straps: list = field(default_factory=list)

    @property
    def x1(self):
        return self.regions[-1][1]

    @property
    def y1(self):
        return snap(self.y0 + self.width)

    def region_centre(self, index):
        left, right = self.region_li[index][0], self.region_li[index][2]
        return snap((left + right) / 2)

    def straps_of(self, label, side):
        return [strap for strap in self.straps if strap.gate_label == label and strap.side == side]


def end_region_length():
    return snap_up(rule("licon_gate_space") + rule("licon_size")
                   + rule("diff_over_licon_one_way"))


def inner_region_length():
    return snap_up(2 * rule("licon_gate_space") + rule("licon_size"))


def strap_gap():
    """Space between the diffusion edge and a gate strap's poly bar."""
    licon_rule = rule("poly_licon_diff_space") - rule("poly_over_licon_one_way")
    li_rule = (rule("li_space") + rule("li_over_licon_one_way")
               - rule("diff_over_licon_one_way"))
    return snap_up(max(rule("poly_diff_space"), licon_rule, li_rule))


def strap_height():
    return snap_up(rule("licon_size") + 2 * rule("poly_over_licon_one_way"))


def strip_width():
    """Width of a source or drain met1 strip, which takes via1 cuts."""
    return snap_up(rule("via1_size") + 2 * rule("met1_over_via1"))


def row_length(fingers, length):
    return snap(2 * end_region_length() + fingers * length
                + (fingers - 1) * inner_region_length())


def _chosen(choice, key):
    if isinstance(choice, bool):
        return choice
    return key in choice


def finger_row(drawing, x0, y0, width, length, gates, straps, region_metal1=True,
               strap_metal1=True, implant="nsdm"):
    """Draw one diffusion strip crossed by `gates`, a label for each finger.

    Consecutive fingers with the same label share one poly strap on each side
    that `straps[label]` names ("top", "bottom", "both" or "none").
    `region_metal1` (a bool or a set of region indices) and `strap_metal1`
    (a bool or a set of gate labels) choose where met1 is drawn."""
    narrowest = snap_up(rule("licon_size") + 2 * rule("diff_over_licon_one_way"))
    if width < narrowest or length < rule("poly_width"):
        raise LayoutError(f"finger {width} x {length} um is under the contacted minimum "
                          f"of {narrowest} x {rule('poly_width')} um")
    if not gates:
        raise LayoutError("a finger row needs at least one gate")
    end = end_region_length()
    inner = inner_region_length()
    row = Row(x0=snap(x0), y0=snap(y0), width=snap(width))

    # diffusion regions and gates
    x = row.x0
    for index in range(len(gates) + 1):
        size = end if index in (0, len(gates)) else inner
        row.regions.append((snap(x), snap(x + size)))
        x += size
        if index < len(gates):
            row.gates.append((snap(x), snap(x + length)))
            x += length
    y1 = row.y1
    drawing.rect("diff", row.x0, row.y0, row.x1, y1)
    margin = rule("implant_over_diff")
    drawing.rect(implant, row.x0 - margin, row.y0 - margin, row.x1 + margin, y1 + margin)

    # source and drain contacts
    licon = rule("licon_size")
    enclosure = rule("diff_over_licon_one_way")
    licon_y = cut_positions(row.y0 + enclosure, y1 - enclosure, licon, rule("licon_space"))
    li_y0 = licon_y[0] - rule("li_over_licon_one_way")
    li_y1 = licon_y[-1] + licon + rule("li_over_licon_one_way")
    # The li1 strip follows the licon column, whose pitch is not the mcon
    # pitch, so at some widths it is shorter than the met1 strip; the mcon
    # column keeps inside both.
    mcon = rule("mcon_size")
    mcon_y = cut_positions(max(li_y0, row.y0 + rule("met1_over_mcon_one_way")),
                           min(li_y1, y1 - rule("met1_over_mcon_one_way")),
                           mcon, rule("mcon_space"))
    half_strip = strip_width() / 2
    for index in range(len(row.regions)):
        if index == 0:
            cx0 = snap(row.regions[0][1] - rule("licon_gate_space") - licon)
        elif index == len(row.regions) - 1:
            cx0 = snap(row.regions[-1][0] + rule("licon_gate_space"))
        else:
            cx0 = snap((row.regions[index][0] + row.regions[index][1] - licon) / 2)
        for y in licon_y:
            drawing.rect("licon1", cx0, y, cx0 + licon, y + licon)
        row.region_li.append(drawing.rect("li1", cx0, li_y0, cx0 + licon, li_y1))
        if _chosen(region_metal1, index):
            centre = snap(cx0 + licon / 2)
            for y in mcon_y:
                drawing.rect("mcon", centre - mcon / 2, y, centre + mcon / 2, y + mcon)
            row.region_met1.append(
                drawing.rect("met1", centre - half_strip, row.y0, centre + half_strip, y1))
        else:
            row.region_met1.append(None)

    # poly gates and straps
    gap = strap_gap()
    height = strap_height()
    groups = []
    for index, label in enumerate(gates):
        if groups and groups[-1][0] == label:
            groups[-1][2] = index
        else:
            groups.append([label, index, index])
    for label, first, last in groups:
        side = straps.get(label, "none")
        if side not in ("top", "bottom", "both", "none"):
            raise LayoutError(f"strap side {side!r} of gate {label!r} is unknown")
        sides = {"top": ["top"], "bottom": ["bottom"],
                 "both": ["top", "bottom"], "none": []}[side]
        poly_y0 = row.y0 - rule("poly_past_diff")
        poly_y1 = y1 + rule("poly_past_diff")
        if "bottom" in sides:
            poly_y0 = row.y0 - gap - height
        if "top" in sides:
            poly_y1 = y1 + gap + height
        for index in range(first, last + 1):
            drawing.rect("poly", row.gates[index][0], poly_y0, row.gates[index][1], poly_y1)
        for which in sides:
            bar_y0 = y1 + gap if which == "top" else row.y0 - gap - height
            row.straps.append(_strap(drawing, label, which, row.gates[first][0],
                                     row.gates[last][1], bar_y0, height,
                                     _chosen(strap_metal1, label)))

    # one npc band for each side, so neighbouring straps never leave a gap
    npc = rule("npc_over_poly_licon")
    for which in ("top", "bottom"):
        side_straps = [strap for strap in row.straps if strap.side == which]
        if side_straps:
            bar_y0 = side_straps[0].poly[1]
            cy0 = bar_y0 + rule("poly_over_licon_one_way")
            x_first = min(strap.li[0] for strap in side_straps) + rule("li_over_licon_one_way")
            x_last = max(strap.li[2] for strap in side_straps) - rule("li_over_licon_one_way")
            drawing.rect("npc", x_first - npc, cy0 - npc, x_last + npc, cy0 + licon + npc)
    return row


def _strap(drawing, label, side, gx0, gx1, bar_y0, height, metal1):
    licon = rule("licon_size")
    minimum = licon + 2 * rule("poly_over_licon")
    if gx1 - gx0 < minimum:
        grow = snap_up((minimum - (gx1 - gx0)) / 2)
        gx0, gx1 = gx0 - grow, gx1 + grow
    bar_y1 = bar_y0 + height
    poly = drawing.rect("poly", gx0, bar_y0, gx1, bar_y1)

    licon_x = cut_positions(gx0 + rule("poly_over_licon"), gx1 - rule("poly_over_licon"),
                            licon, rule("licon_space"))
    cy0 = bar_y0 + rule("poly_over_licon_one_way")
    for x in licon_x:
        drawing.rect("licon1", x, cy0, x + licon, cy0 + licon)
    li_margin = rule("li_over_licon_one_way")
    li = drawing.rect("li1", licon_x[0] - li_margin, bar_y0,
                      licon_x[-1] + licon + li_margin, bar_y1)
    strap = Strap(label, side, poly, li)
    if not metal1:
        return strap

    mcon = rule("mcon_size")
    mcon_x = cut_positions(li[0] + rule("met1_over_mcon_one_way"),
                           li[2] - rule("met1_over_mcon_one_way"), mcon, rule("mcon_space"))
    my0 = snap(bar_y0 + (height - mcon) / 2)
    for x in mcon_x:
        drawing.rect("mcon", x, my0, x + mcon, my0 + mcon)
    strap.met1 = drawing.rect("met1", mcon_x[0] - rule("met1_over_mcon_one_way"),
                              my0 - rule("met1_over_mcon"),
                              mcon_x[-1] + mcon + rule("met1_over_mcon_one_way"),
                              my0 + mcon + rule("met1_over_mcon"))
    return strap


def tie_strap(drawing, row, strap, region_index):
    """Join a strap's li1 to the li1 strip of a neighbouring region."""
    rx0, ry0, rx1, ry1 = row.region_li[region_index]
    px0, py0, px1, py1 = strap.li
    if strap.side == "top":
        drawing.rect("li1", rx0, ry1 - rule("li_width"), rx1, py1)
    else:
        drawing.rect("li1", rx0, py0, rx1, ry0 + rule("li_width"))
    drawing.rect("li1", min(rx0, px0), py0, max(rx1, px1), py1)


def dummy_island(drawing, x0, y0, width, length, side="top", implant="nsdm"):
    """A one-finger device with gate, source and drain joined in li1.

    Returns the row and the li1 bar (on the side opposite the strap) that
    the caller extends to its supply."""
    row = finger_row(drawing, x0, y0, width, length, ["dummy"], {"dummy": side},
                     region_metal1=False, strap_metal1=False, implant=implant)
    tie_strap(drawing, row, row.straps[0], 0)
    gap = strap_gap()
    li = rule("li_width")
    left, right = row.region_li[0], row.region_li[1]
    if side == "top":
        bar = (left[0], row.y0 - gap - li, right[2], row.y0 - gap)
        drawing.rect("li1", left[0], bar[1], left[2], left[1] + li)
        drawing.rect("li1", right[0], bar[1], right[2], right[1] + li)
    else:
        bar = (left[0], row.y1 + gap, right[2], row.y1 + gap + li)
        drawing.rect("li1", left[0], left[3] - li, left[2], bar[3])
        drawing.rect("li1", right[0], right[3] - li, right[2], bar[3])
    return row, drawing.rect("li1", *bar)


# ---------------------------------------------------------------------------
# MOSFET
# ---------------------------------------------------------------------------
def mosfet(name, width, length, fingers, implant="nsdm"):
    """One device of `fingers` fingers, sources and drains alternating,
    gates joined by a poly strap on top."""
    if fingers < 1:
        raise LayoutError("a MOSFET needs at least one finger")
    cell = gdstk.Cell(name)
    drawing = Drawing(cell)
    row = finger_row(drawing, 0, 0, width, length, ["g"] * fingers, {"g": "top"},
                     implant=implant)
    if implant == "psdm":
        margin = rule("nwell_over_pdiff")
        drawing.rect("nwell", row.x0 - margin, row.y0 - margin, row.x1 + margin,
                     row.straps[0].poly[3] + margin)
    return cell, row


# ---------------------------------------------------------------------------
# Taps and guard rings
# ---------------------------------------------------------------------------
def _tap_bar(drawing, x0, y0, x1, y1, along, pitch, licon_end=None, mcon_end=None):
    """Contacted tap bar, with li1 and met1 over its contacts.

    `licon_end` and `mcon_end` keep the cuts that far from both ends of the
    bar; they default to the one-way enclosures of a bar whose li1 and met1
    run its whole length."""
    licon = rule("licon_size")
    mcon = rule("mcon_size")
    if licon_end is None:
        licon_end = rule("tap_over_licon_one_way")
    if mcon_end is None:
        mcon_end = rule("met1_over_mcon_one_way")
    if along == "x":
        centre = snap((y0 + y1) / 2)
        licon_at = _pitched(x0 + licon_end, x1 - licon_end,
                            licon, max(pitch, licon + rule("licon_space")))
        mcon_at = _pitched(x0 + mcon_end, x1 - mcon_end,
                           mcon, max(pitch, mcon + rule("mcon_space")))
        for x in licon_at:
            drawing.rect("licon1", x, centre - licon / 2, x + licon, centre + licon / 2)
        for x in mcon_at:
            drawing.rect("mcon", x, centre - mcon / 2, x + mcon, centre + mcon / 2)
    else:
        centre = snap((x0 + x1) / 2)
        licon_at = _pitched(y0 + licon_end, y1 - licon_end,
                            licon, max(pitch, licon + rule("licon_space")))
        mcon_at = _pitched(y0 + mcon_end, y1 - mcon_end,
                           mcon, max(pitch, mcon + rule("mcon_space")))
        for y in licon_at:
            drawing.rect("licon1", centre - licon / 2, y, centre + licon / 2, y + licon)
        for y in mcon_at:
            drawing.rect("mcon", centre - mcon / 2, y, centre + mcon / 2, y + mcon)


def _pitched(start, stop, size, pitch):
    span = stop - start
    count = int(math.floor((span - size) / pitch + 1e-9)) + 1
    if count < 1:
        raise LayoutError(f"no room for a contact in {span:.3f} um")
    used = (count - 1) * pitch + size
    first = snap(start + (span - used) / 2)
    return [snap(first + index * pitch) for index in range(count)]


def tap(drawing, x0, y0, x1, y1, kind="p", pitch=0.5):
    """A contacted substrate (kind "p") or n-well (kind "n") tap."""
    drawing.rect("tap", x0, y0, x1, y1)
    margin = rule("implant_over_diff")
    drawing.rect("psdm" if kind == "p" else "nsdm",
                 x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    along = "x" if (x1 - x0) >= (y1 - y0) else "y"
    _tap_bar(drawing, x0, y0, x1, y1, along, pitch)
    li = _across(x0, y0, x1, y1, along, rule("licon_size") + 2 * rule("li_over_licon_one_way"))
    drawing.rect("li1", *li)
    m1 = _across(x0, y0, x1, y1, along, rule("mcon_size") + 2 * rule("met1_over_mcon_one_way"))
    drawing.rect("met1", *m1)
    if kind == "n":
        margin = rule("nwell_over_ntap")
        drawing.rect("nwell", x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def _across(x0, y0, x1, y1, along, width):
    if along == "x":
        centre = (y0 + y1) / 2
        return (x0, centre - width / 2, x1, centre + width / 2)
    centre = (x0 + x1) / 2
    return (centre - width / 2, y0, centre + width / 2, y1)


@dataclass
class Ring:
    """Outer and inner edges of a drawn guard ring's tap."""
    outer: tuple
    inner: tuple
    width: float


def guard_ring(drawing, inner, width=0.41, pitch=0.5, kind="p"):
    """A closed tap ring whose tap leaves `inner` (x0, y0, x1, y1) clear."""
    minimum = rule("licon_size") + 2 * rule("diff_over_licon")
    if width < minimum:
        raise LayoutError(f"guard ring width {width} um is under {minimum} um")
    x0, y0, x1, y1 = (snap(value) for value in inner)
    width = snap(width)
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    li_band = rule("licon_size") + 2 * rule("li_over_licon_one_way")
    met1_band = rule("mcon_size") + 2 * rule("met1_over_mcon_one_way")

    # contacts
    # The li1 and met1 frames are narrower than the tap, so the bottom and top
    # bars end their cuts short of where those frames turn the corner. The
    # sides then start their cuts a cut space past the corner cuts.
    corner_cuts = {
        "x": (max(rule("tap_over_licon_one_way"),
                  snap_up((width - li_band) / 2) + rule("li_over_licon_one_way")),
              snap_up((width - met1_band) / 2) + rule("met1_over_mcon_one_way")),
        "y": (max(rule("tap_over_licon_one_way"),
                  snap_up((rule("licon_size") - width) / 2) + rule("licon_space")),
              max(rule("met1_over_mcon_one_way"),
                  snap_up((rule("mcon_size") - width) / 2) + rule("mcon_space"))),
    }
    for sx0, sy0, sx1, sy1, along in _frame_sides(outer, width):
        licon_end, mcon_end = corner_cuts[along]
        _tap_bar(drawing, sx0, sy0, sx1, sy1, along, pitch, licon_end, mcon_end)

    # tap, implant and metal frames
    implant = width + 2 * rule("implant_over_diff")
    bands = [
        ("tap", width),
        ("psdm" if kind == "p" else "nsdm", implant),
        ("li1", li_band),
        ("met1", met1_band),
    ]
    if kind == "n":
        bands.append(("nwell", width + 2 * rule("nwell_over_ntap")))
    for name, band in bands:
        grow = snap((band - width) / 2)
        grown = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        for sx0, sy0, sx1, sy1, _ in _frame_sides(grown, snap(band)):
            drawing.rect(name, sx0, sy0, sx1, sy1)
    return Ring(outer=outer, inner=(x0, y0, x1, y1), width=width)


def _frame_sides(outer, band):
    """Bottom, top, left and right rectangles of a closed frame."""
    ox0, oy0, ox1, oy1 = outer
    return [
        (ox0, oy0, ox1, oy0 + band, "x"),
        (ox0, oy1 - band, ox1, oy1, "x"),
        (ox0, oy0 + band, ox0 + band, oy1 - band, "y"),
        (ox1 - band, oy0 + band, ox1, oy1 - band, "y"),
    ]
