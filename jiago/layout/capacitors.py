# ===========================================================================
# capacitors.py
# MIM unit arrays of cds_sw and sc_cmfb
# ===========================================================================
"""Every unit is a cap_mim_m3_1 of the side that [mim.*] of the sizing
gives, 7.35 um for Cs and Cf today: the kit's mismatch falls only as
2.8 % / sqrt(area), so four such units hold each capacitor near 0.2 %
sigma, and a larger unit would grow the array and its dummy ring much faster
than it would improve the match.

An array is drawn as its left half and that half's mirror image, with each
net renamed to its partner on the other side. A net with units on both sides
must cross the axis, and its mirror image would cross at the same point, so
the two nets of a pair are joined outside the dummy ring by met3 bars of
equal length that carry the same vias. The two bars lie side by side
between vss shield bars, so each has its partner on one side and a shield on
the other; they differ only in height, by one bar pitch."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from jiago import sizing
from jiago.layout.layers import layer, rule, snap, snap_up
from jiago.layout.primitives import LayoutError

# wiring in the channels between units
TRACK_WIDTH     = 0.30
TRACK_OFFSET    = 0.35
TRACK_PITCH     = 0.80
STUB_WIDTH      = 0.40
STUB_PAST_VIA   = 0.10
TRUNK_WIDTH     = 0.60
TRUNK_TRACK_GAP = 0.30
TOP_TAP         = 0.75
BOTTOM_TAP      = 0.25

# dummy ring
RIM             = 0.45
TIE_GAP         = 0.15

# bars and pins outside the ring
BAR_WIDTH       = 0.60
BAR_PITCH       = 1.00
BAR_PAST_DROP   = 0.20
STRAP_WIDTH     = 0.60
PIN_GAP         = 0.40
PIN_LENGTH      = 0.80
PAD_WIDTH       = 0.40

# sc_cmfb stack
STACK_GAP       = 1.00
CCM_CLEARANCE   = 1.00
CCM_SPACE       = 1.00
RAIL_WIDTH      = 0.60
RAIL_CLEARANCE  = 0.60
ARM_WIDTH       = 0.40

ROW_A = "A"
ROW_B = "B"


@dataclass(frozen=True)
class Kind:
    """One capacitor of an array: its name and the nets of its plates."""
    name: str
    top: str
    bottom: str


@dataclass(frozen=True)
class Pin:
    net: str
    metal: str
    box: tuple


@dataclass
class CapacitorArray:
    """A drawn array: the cell, its outline (x0, y0, x1, y1), every pin by
    net, and the capm box of every unit by capacitor name ("dummy" for the
    ring). `unit` and `channel` are those of the array (of Cc in sc_cmfb),
    `frame` the outer edge of the ring's met3, `bars` the met3 bar of each
    net joined across the axis, and `drops` the metal and x of each net's
    wires leaving the array."""
    cell: gdstk.Cell
    outline: tuple
    pins: dict
    units: dict
    unit: tuple
    channel: float
    frame: tuple = None
    bars: dict = field(default_factory=dict)
    drops: dict = field(default_factory=dict)

    def area(self):
        x0, y0, x1, y1 = self.outline
        return round((x1 - x0) * (y1 - y0), 3)


# ---------------------------------------------------------------------------
# Derived spacings
# ---------------------------------------------------------------------------
def unrelated_met3_space():
    """Capm to met3 of any other plate or wire: Magic's capm.11, which is
    the kit's bottom plate spacing measured from the plate's own edge."""
    return snap_up(rule("bottom_plate_space") + rule("met3_over_capm"))


def patch_inset():
    """How far inside its capm a unit's met4 patch stops."""
    return snap(rule("capm_over_via3") - rule("met4_over_via3"))


def trunk_clearance():
    """Capm edge to a met4 trunk of another net beside the unit's patch."""
    return snap_up(rule("met4_wide_space") - patch_inset())


def band_gap():
    """Capm of the outer ring units to the first bar outside them."""
    return snap_up(max(unrelated_met3_space(), RIM + rule("met3_wide_space")))


def channel_width(tracks):
    """Capm to capm across a channel that takes `tracks` met2 tracks."""
    tracks = max(tracks, 1)
    last = TRACK_OFFSET + (tracks - 1) * TRACK_PITCH
    stub_end = last + rule("via2_size") / 2 + STUB_PAST_VIA
    needs = [
        stub_end + unrelated_met3_space(),
        trunk_clearance() + TRUNK_WIDTH + TRUNK_TRACK_GAP + last + TRACK_WIDTH / 2,
        2 * (trunk_clearance() + TRUNK_WIDTH) + rule("met4_space"),
        rule("bottom_plate_space") + 2 * rule("met3_over_capm"),
    ]
    # Whole hundredths keep the axis of an even number of columns on the grid.
    return round(math.ceil(max(needs) / 0.01 - 1e-6) * 0.01, 2)


# ---------------------------------------------------------------------------
# Row patterns
# ---------------------------------------------------------------------------
def row_sequence(count):
    """A and B rows, ABBA repeated: equal numbers of both for an even count."""
    if count < 1:
        raise LayoutError("an array needs at least one row")
    return [(ROW_A, ROW_B, ROW_B, ROW_A)[index % 4] for index in range(count)]


def centroid(boxes):
    xs = [(box[0] + box[2]) / 2 for box in boxes]
    ys = [(box[1] + box[3]) / 2 for box in boxes]
    return sum(xs) / len(xs), sum(ys) / len(ys)


# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------
class _Half:
    """Shapes of the left half, each with its net, mirrored at the end."""

    def __init__(self):
        self.shapes = []

    def put(self, name, box, net=None):
        x0, x1 = sorted((snap(box[0]), snap(box[2])))
        y0, y1 = sorted((snap(box[1]), snap(box[3])))
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {name} rectangle at ({x0}, {y0})")
        self.shapes.append((name, (x0, y0, x1, y1), net))
        return (x0, y0, x1, y1)

    def both(self, partner):
        mirrored = [(name, (-x1, y0, -x0, y1), partner.get(net, net))
                    for name, (x0, y0, x1, y1), net in self.shapes]
        return self.shapes + mirrored


def add_shape(cell, name, box):
    target = layer(name)
    x0, y0, x1, y1 = box
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=target.layer, datatype=target.datatype))


def add_pin(cell, pins, net, metal, box):
    add_shape(cell, f"{metal}.pin", box)
    label = layer(f"{metal}.label")
    centre = (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))
    cell.add(gdstk.Label(net, centre, layer=label.layer, texttype=label.datatype))
    pins.setdefault(net, []).append(Pin(net, metal, tuple(box)))


def _spread(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    count = int(math.floor((stop - start + space) / (size + space) + 1e-9))
    if count < 1:
        raise LayoutError(f"no room for a {size} um cut in {stop - start:.3f} um")
    used = count * size + (count - 1) * space
    first = snap_up(start + (stop - start - used) / 2)
    return [snap(first + index * (size + space)) for index in range(count)]


def _via(put, name, x, y, net):
    half = rule(f"{name}_size") / 2
    return put(name, (x - half, y - half, x + half, y + half), net)


def _unit(put, box, top, bottom, plate=True):
    """Capm, its via3 array and met4 patch, and (for a core unit) its own
    met3 bottom plate. Returns the patch."""
    x0, y0, x1, y1 = box
    put("capm", box, top)
    if plate:
        grow = rule("met3_over_capm")
        put("met3", (x0 - grow, y0 - grow, x1 + grow, y1 + grow), bottom)
    inset = rule("capm_over_via3")
    size = rule("via3_size")
    xs = _spread(x0 + inset, x1 - inset, size, rule("via3_space"))
    ys = _spread(y0 + inset, y1 - inset, size, rule("via3_space"))
    for x in xs:
        for y in ys:
            put("via3", (x, y, x + size, y + size), top)
    inset = patch_inset()
    return put("met4", (x0 + inset, y0 + inset, x1 - inset, y1 - inset), top)


def _dummy(put, box, outward, net="vss"):
    """A ring unit of the left half whose top plate is tied through via3 to
    the frame rim on its outward side ("left", "top" or "bottom")."""
    patch = _unit(put, box, net, net, plate=False)
    x0, y0, x1, y1 = box
    size = rule("via3_size")
    inset = rule("capm_over_via3")
    if outward == "left":
        for y in _spread(y0 + inset, y1 - inset, size, rule("via3_space")):
            put("via3", (x0 - TIE_GAP - size, y, x0 - TIE_GAP, y + size), net)
        put("met4", (x0 - RIM, patch[1], patch[0], patch[3]), net)
        return
    cy0 = y0 - TIE_GAP - size if outward == "bottom" else y1 + TIE_GAP
    for x in _spread(x0 + inset, x1 - inset, size, rule("via3_space")):
        put("via3", (x, cy0, x + size, cy0 + size), net)
    if outward == "bottom":
        put("met4", (patch[0], y0 - RIM, patch[2], patch[1]), net)
    else:
        put("met4", (patch[0], patch[3], patch[2], y1 + RIM), net)


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
def _check_rows(rows, kinds, partner):
    if not rows or not rows[0]:
        raise LayoutError("an array needs at least one unit")
    columns = len(rows[0])
    if columns % 2 or any(len(row) != columns for row in rows):
        raise LayoutError("every row needs the same even number of units")
    for row in rows:
        for index, name in enumerate(row):
            if name not in kinds:
                raise LayoutError(f"no capacitor named {name!r}")
            mine, theirs = kinds[name], kinds[row[columns - 1 - index]]
            if (partner.get(mine.top, mine.top), partner.get(mine.bottom, mine.bottom)) \
                    != (theirs.top, theirs.bottom):
                raise LayoutError(f"{name} and {theirs.name} are not mirror partners")
        tops = {kinds[name].top for name in row[:columns // 2]}
        if len(tops) != 1:
            raise LayoutError(f"the left half of a row mixes top plates {sorted(tops)}")
    lefts = {kinds[row[0]].top for row in rows}
    if len(lefts) > 2:
        raise LayoutError(f"the left half has more than two top plates {sorted(lefts)}")


def unit_array(name, width, length, rows, kinds, partner, exits):
    """Draw `rows` (capacitor names, bottom row first) as units of
    `width` x `length` in a dummy ring, mirror-symmetric about x = 0.

    `kinds` lists the Kind of each name, `partner` maps each net to its
    mirror image, and `exits` gives the side ("top" or "bottom") at which
    the "top" and "bottom" plate nets leave the array."""
    kinds = {kind.name: kind for kind in kinds}
    _check_rows(rows, kinds, partner)
    for side in exits.values():
        if side not in ("top", "bottom"):
            raise LayoutError(f"exit side {side!r} is neither top nor bottom")
    width, length = snap(width), snap(length)
    if min(width, length) < rule("capm_width"):
        raise LayoutError(f"unit {width} x {length} um is under capm.1")

    # grid, with the ring one unit round the core
    core_rows, core_columns = len(rows), len(rows[0])
    half_columns = core_columns // 2
    column_nets = []
    for column in range(half_columns):
        nets = []
        for row in rows:
            if kinds[row[column]].bottom not in nets:
                nets.append(kinds[row[column]].bottom)
        column_nets.append(nets)
    channel = channel_width(max(len(nets) for nets in column_nets))
    pitch_x, pitch_y = snap(width + channel), snap(length + channel)
    grid_columns, grid_rows = core_columns + 2, core_rows + 2
    x_start = snap(-(grid_columns * pitch_x - channel) / 2)

    def capm(column, row):
        x0, y0 = snap(x_start + column * pitch_x), snap(row * pitch_y)
        return (x0, y0, snap(x0 + width), snap(y0 + length))

    half = _Half()
    put = half.put
    units = {}

    # core units
    for row_index, row in enumerate(rows):
        for column in range(half_columns):
            kind = kinds[row[column]]
            box = capm(column + 1, row_index + 1)
            _unit(put, box, kind.top, kind.bottom)
            units.setdefault(kind.name, []).append(box)

    # ring units
    for column in range(grid_columns // 2):
        for row_index in range(grid_rows):
            if column and 0 < row_index < grid_rows - 1:
                continue
            if column == 0:
                outward = "left"
            else:
                outward = "bottom" if row_index == 0 else "top"
            box = capm(column, row_index)
            _dummy(put, box, outward)
            units.setdefault("dummy", []).append(box)

    # top plates: bridges across the left half and stubs to a trunk
    inset = patch_inset()
    clearance = trunk_clearance()
    inner_net = kinds[rows[0][0]].top
    inner_centre = snap(-(rule("met4_space") / 2 + channel / 2 - clearance) / 2)
    inner_trunk = (snap(inner_centre - TRUNK_WIDTH / 2), snap(inner_centre + TRUNK_WIDTH / 2))
    outer_x0 = snap(capm(1, 0)[0] - channel + clearance)
    outer_trunk = (outer_x0, snap(outer_x0 + TRUNK_WIDTH))
    trunk_spans = {}
    for row_index, row in enumerate(rows):
        net = kinds[row[0]].top
        boxes = [capm(column + 1, row_index + 1) for column in range(half_columns)]
        y_mid = snap(boxes[0][1] + TOP_TAP * length)
        band = (snap(y_mid - TRUNK_WIDTH / 2), snap(y_mid + TRUNK_WIDTH / 2))
        for left_box, right_box in zip(boxes, boxes[1:]):
            put("met4", (left_box[2] - inset, band[0], right_box[0] + inset, band[1]), net)
        if net == inner_net:
            put("met4", (boxes[-1][2] - inset, band[0], inner_trunk[1], band[1]), net)
            trunk = inner_trunk
        else:
            put("met4", (outer_trunk[0], band[0], boxes[0][0] + inset, band[1]), net)
            trunk = outer_trunk
        trunk_spans.setdefault((snap(sum(trunk) / 2), net), []).append(band)

    # bottom plates: met3 stubs and via2 onto met2 tracks
    track_spans = {}
    for column in range(half_columns):
        edge = capm(column + 1, 0)[0]
        offsets = {net: snap(TRACK_OFFSET + index * TRACK_PITCH)
                   for index, net in enumerate(column_nets[column])}
        for row_index, row in enumerate(rows):
            net = kinds[row[column]].bottom
            y_mid = snap(capm(column + 1, row_index + 1)[1] + BOTTOM_TAP * length)
            x = snap(edge - offsets[net])
            put("met3", (x - rule("via2_size") / 2 - STUB_PAST_VIA, y_mid - STUB_WIDTH / 2,
                         edge, y_mid + STUB_WIDTH / 2), net)
            _via(put, "via2", x, y_mid, net)
            track_spans.setdefault((x, net), []).append(
                (snap(y_mid - STUB_WIDTH / 2), snap(y_mid + STUB_WIDTH / 2)))

    # exits of both halves and the bands they cross
    left_exits = [Exit(net, "met4", x, spans, exits["top"])
                  for (x, net), spans in trunk_spans.items()]
    left_exits += [Exit(net, "met2", x, spans, exits["bottom"])
                   for (x, net), spans in track_spans.items()]
    all_exits = left_exits + [Exit(partner.get(one.net, one.net), one.metal, -one.x, one.spans,
                                   one.side) for one in left_exits]
    top_capm = snap((grid_rows - 1) * pitch_y + length)
    bands = {side: _band(side, all_exits, partner, 0.0 if side == "bottom" else top_capm)
             for side in ("top", "bottom")}
    for one in left_exits:
        _drop(put, one, bands[one.side].pins)

    cell = gdstk.Cell(name)
    for shape_name, box, _ in half.both(partner):
        add_shape(cell, shape_name, box)
    frame = (snap(x_start - RIM), snap(-RIM), snap(-x_start + RIM), snap(top_capm + RIM))
    bars = {}
    for side, band in bands.items():
        bars.update(_bars(cell, band, all_exits, frame))

    # pins at the edges
    pins = {}
    for one in all_exits:
        pins_y0, pins_y1 = bands[one.side].pins
        if one.metal == "met4":
            add_pin(cell, pins, one.net, "met4", (snap(one.x - TRUNK_WIDTH / 2), pins_y0,
                                               snap(one.x + TRUNK_WIDTH / 2), pins_y1))
        else:
            add_pin(cell, pins, one.net, "met3", (snap(one.x - PAD_WIDTH / 2), pins_y0,
                                               snap(one.x + PAD_WIDTH / 2), pins_y1))

    # frame of the dummy ring, tied to vss, with a pin on either side
    grow = rule("met3_over_capm")
    inner = (snap(capm(0, 0)[2] + grow), snap(capm(0, 0)[3] + grow),
             snap(-capm(0, 0)[2] - grow), snap(capm(0, grid_rows - 1)[1] - grow))
    for box in ((frame[0], frame[1], frame[2], inner[1]),
                (frame[0], inner[3], frame[2], frame[3]),
                (frame[0], inner[1], inner[0], inner[3]),
                (inner[2], inner[1], frame[2], inner[3])):
        add_shape(cell, "met3", box)
    for x0 in (frame[0], snap(frame[2] - RIM)):
        add_pin(cell, pins, "vss", "met3", (x0, inner[1], snap(x0 + RIM), inner[3]))

    drops = {}
    for one in all_exits:
        drops.setdefault(one.net, []).append((one.metal, one.x))
    (x0, y0), (x1, y1) = cell.bounding_box()
    return CapacitorArray(cell=cell, outline=(snap(x0), snap(y0), snap(x1), snap(y1)),
                          pins=pins, units=_mirrored_units(units, kinds, partner),
                          unit=(width, length), channel=channel, frame=frame, bars=bars,
                          drops=drops)


def _mirrored_units(units, kinds, partner):
    """Capm boxes of the left half and their mirror images, by capacitor."""
    mirror_of = {"dummy": "dummy"}
    for kind in kinds.values():
        plates = (partner.get(kind.top, kind.top), partner.get(kind.bottom, kind.bottom))
        mirror_of[kind.name] = next(other.name for other in kinds.values()
                                    if (other.top, other.bottom) == plates)
    drawn = {}
    for kind_name, boxes in units.items():
        drawn.setdefault(kind_name, []).extend(boxes)
        drawn.setdefault(mirror_of[kind_name], []).extend(
            (-x1, y0, -x0, y1) for x0, y0, x1, y1 in boxes)
    return drawn


# ---------------------------------------------------------------------------
# Exits, bars and pins outside the ring
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Exit:
    """A trunk or track leaving the array: its net, metal, x, the y spans
    of the stubs it collects, and the side it leaves on."""
    net: str
    metal: str
    x: float
    spans: list
    side: str


@dataclass(frozen=True)
class Band:
    """Bar levels (net, y0, y1; net None for a vss shield) and the pin row."""
    side: str
    levels: list
    pins: tuple


def _band(side, all_exits, partner, capm_edge):
    on_side = sorted((one for one in all_exits if one.side == side), key=lambda one: one.x)
    groups = []
    for one in on_side:
        joined = sum(1 for other in on_side if other.net == one.net) > 1
        if joined and not any(one.net in group for group in groups):
            mate = partner.get(one.net, one.net)
            groups.append([one.net] if mate == one.net else [one.net, mate])
    sequence = []
    for group in groups:
        sequence += [None] + group
    if groups:
        sequence.append(None)
    start = band_gap()
    pin_from = snap(start + len(sequence) * BAR_PITCH + (PIN_GAP if sequence else 0))
    pin_to = snap(pin_from + PIN_LENGTH)
    sign = 1 if side == "top" else -1
    levels = []
    for index, net in enumerate(sequence):
        near = snap(capm_edge + sign * (start + index * BAR_PITCH))
        far = snap(near + sign * BAR_WIDTH)
        levels.append((net, min(near, far), max(near, far)))
    pins = sorted((snap(capm_edge + sign * pin_from), snap(capm_edge + sign * pin_to)))
    return Band(side, levels, tuple(pins))


def _drop(put, one, pins):
    """Run a trunk or track from its stubs to the pin row; a met2 track ends
    in via2 under a met3 pad."""
    pins_y0, pins_y1 = pins
    inner_y0 = min(span[0] for span in one.spans)
    inner_y1 = max(span[1] for span in one.spans)
    if one.metal == "met4":
        half = TRUNK_WIDTH / 2
        if one.side == "top":
            put("met4", (one.x - half, inner_y0, one.x + half, pins_y1), one.net)
        else:
            put("met4", (one.x - half, pins_y0, one.x + half, inner_y1), one.net)
        return
    half = TRACK_WIDTH / 2
    pad_y = snap((pins_y0 + pins_y1) / 2)
    reach = snap(rule("via2_size") / 2 + rule("met2_over_via2_one_way"))
    if one.side == "top":
        put("met2", (one.x - half, inner_y0, one.x + half, pad_y + reach), one.net)
    else:
        put("met2", (one.x - half, pad_y - reach, one.x + half, inner_y1), one.net)
    _via(put, "via2", one.x, pad_y, one.net)
    put("met3", (one.x - PAD_WIDTH / 2, pins_y0, one.x + PAD_WIDTH / 2, pins_y1), one.net)


def _bars(cell, band, all_exits, frame):
    """Bars joining the exits of each net on the band's side, the shields
    between them, and the straps tying the shields to the frame."""
    bars = {}
    if not band.levels:
        return bars
    reach = max(abs(one.x) for one in all_exits if one.side == band.side)
    shield_x = snap(reach + BAR_PAST_DROP + TRUNK_WIDTH / 2 + rule("met3_space"))
    for net, y0, y1 in band.levels:
        y = snap((y0 + y1) / 2)
        if net is None:
            add_shape(cell, "met3", (-shield_x - STRAP_WIDTH, y0, shield_x + STRAP_WIDTH, y1))
            continue
        joined = [one for one in all_exits if one.net == net and one.side == band.side]
        xs = sorted(one.x for one in joined)
        box = (snap(xs[0] - BAR_PAST_DROP - TRUNK_WIDTH / 2), y0,
               snap(xs[-1] + BAR_PAST_DROP + TRUNK_WIDTH / 2), y1)
        add_shape(cell, "met3", box)
        bars[net] = box
        for one in joined:
            cut_name = "via2" if one.metal == "met2" else "via3"
            half = rule(f"{cut_name}_size") / 2
            add_shape(cell, cut_name, (snap(one.x - half), snap(y - half),
                                  snap(one.x + half), snap(y + half)))
    shields = [(y0, y1) for net, y0, y1 in band.levels if net is None]
    if band.side == "top":
        near, far = frame[3], max(y1 for _, y1 in shields)
    else:
        near, far = frame[1], min(y0 for y0, _ in shields)
    for x0 in (-shield_x - STRAP_WIDTH, shield_x):
        add_shape(cell, "met3", (x0, min(near, far), snap(x0 + STRAP_WIDTH), max(near, far)))
    return bars


# ---------------------------------------------------------------------------
# cds_sw: Cs and Cf of both sides in one common-centroid array
# ---------------------------------------------------------------------------
CDS_SW_KINDS = [
    Kind("cs_p", "xinn", "csp"),
    Kind("cs_n", "xinp", "csn"),
    Kind("cf_p", "xinn", "outp"),
    Kind("cf_n", "xinp", "outn"),
]
CDS_SW_PARTNER = {"xinn": "xinp", "xinp": "xinn", "csp": "csn", "csn": "csp",
                  "outp": "outn", "outn": "outp"}
CDS_SW_ROWS = {
    ROW_A: ["cs_p", "cf_p", "cf_n", "cs_n"],
    ROW_B: ["cs_n", "cf_n", "cf_p", "cs_p"],
}


def cds_sw_capacitors(table, source="sizing", name="cds_sw_capacitors"):
    """Cs and Cf of both sides, one unit of each capacitor in every row.

    Each row holds one unit of each of the four capacitors, so every centroid
    sits on the array's middle row; equal numbers of A and B rows put it on
    the axis too."""
    cs = sizing.capacitor(table, "cs", source)
    cf = sizing.capacitor(table, "cf", source)
    if (cs.width, cs.length) != (cf.width, cf.length):
        raise LayoutError(f"{source}: Cs and Cf units differ ({cs.width} x {cs.length} "
                          f"against {cf.width} x {cf.length} um)")
    if cs.count != cf.count or cs.count % 2:
        raise LayoutError(f"{source}: Cs and Cf need the same even unit count "
                          f"(now {cs.count} and {cf.count})")
    rows = [CDS_SW_ROWS[kind] for kind in row_sequence(cs.count)]
    return unit_array(name, cs.width, cs.length, rows, CDS_SW_KINDS, CDS_SW_PARTNER,
                      {"top": "top", "bottom": "bottom"})


# ---------------------------------------------------------------------------
# sc_cmfb: Cc and Cr pairs, Ccm when the sizing has one
# ---------------------------------------------------------------------------
def pair_array(name, part, plus, minus, partner, side):
    """The + and - units of one capacitor, mirrored, in a dummy ring; all
    nets leave on `side`."""
    sequence = row_sequence(part.count)
    rows = [[plus.name, minus.name] if kind == ROW_A else [minus.name, plus.name]
            for kind in sequence]
    return unit_array(name, part.width, part.length, rows, [plus, minus], partner,
                      {"top": side, "bottom": side})


def _place(cell, array, dy):
    for polygon in array.cell.polygons:
        cell.add(polygon.copy().translate(0, dy))
    for label in array.cell.labels:
        cell.add(gdstk.Label(label.text, (label.origin[0], snap(label.origin[1] + dy)),
                             layer=label.layer, texttype=label.texttype))


def _moved(box, dy):
    return (box[0], snap(box[1] + dy), box[2], snap(box[3] + dy))


def sc_cmfb_capacitors(table, source="sizing", name="sc_cmfb_capacitors"):
    """Cc on top with its nets leaving upwards, Cr below with its nets leaving
    downwards, and between them Ccm when [mim.ccm] exists, its bottom plate
    joining the two dummy frames and its top plate reaching cmc by met4
    rails outside the Cc ring.

    Mirroring alone already gives the + and - units the same neighbours; the
    dummy rings keep the edges of both, and so their perimeter terms, from
    depending on what is drawn beside the cell, which matters most for the
    small Cr units, whose perimeter is the largest share of their value."""
    cc = sizing.capacitor(table, "cc", source)
    cr = sizing.capacitor(table, "cr", source)
    mim = table.get("mim", {}) if isinstance(table, dict) else {}
    ccm = sizing.capacitor(table, "ccm", source) if "ccm" in mim else None

    sense = pair_array(f"{name}_cc", cc, Kind("cc_p", "ccp", "cmc"), Kind("cc_n", "ccn", "cmc"),
                       {"ccp": "ccn", "ccn": "ccp"}, "top")
    reference = pair_array(f"{name}_cr", cr, Kind("cr_p", "crtp", "crbp"),
                           Kind("cr_n", "crtn", "crbn"),
                           {"crtp": "crtn", "crtn": "crtp", "crbp": "crbn", "crbn": "crbp"},
                           "bottom")

    # stack
    gap = STACK_GAP
    block = None
    if ccm is not None:
        per_row = math.ceil(math.sqrt(ccm.count))
        ccm_rows = math.ceil(ccm.count / per_row)
        block = (per_row, ccm_rows)
        gap = snap(ccm_rows * ccm.length + (ccm_rows - 1) * CCM_SPACE + 2 * CCM_CLEARANCE)
    reference_dy = snap(-reference.frame[3])
    sense_dy = snap(gap - sense.frame[1])
    cell = gdstk.Cell(name)
    _place(cell, reference, reference_dy)
    _place(cell, sense, sense_dy)

    units, pins = {}, {}
    for array, dy in ((reference, reference_dy), (sense, sense_dy)):
        for kind_name, boxes in array.units.items():
            units.setdefault(kind_name, []).extend(_moved(box, dy) for box in boxes)
        for net, found in array.pins.items():
            pins.setdefault(net, []).extend(Pin(pin.net, pin.metal, _moved(pin.box, dy))
                                            for pin in found)

    if ccm is None:
        x0 = max(reference.frame[0], sense.frame[0])
        add_shape(cell, "met3", (x0, 0.0, -x0, gap))
    else:
        units["ccm"] = _draw_ccm(cell, ccm, block, gap, sense, sense_dy, reference)

    (x0, y0), (x1, y1) = cell.bounding_box()
    return CapacitorArray(cell=cell, outline=(snap(x0), snap(y0), snap(x1), snap(y1)),
                          pins=pins, units=units, unit=(cc.width, cc.length),
                          channel=sense.channel,
                          bars={net: _moved(box, sense_dy) for net, box in sense.bars.items()})


def _draw_ccm(cell, part, block, gap, sense, sense_dy, reference):
    """Ccm units on one met3 plate between the frames (vss), their patches
    under one met4 strap (cmc), with rails up to the cmc bar of Cc."""
    per_row, rows = block
    boxes = []
    for row in range(rows):
        count = min(per_row, part.count - row * per_row)
        span = count * part.width + (count - 1) * CCM_SPACE
        y0 = snap(CCM_CLEARANCE + row * (part.length + CCM_SPACE))
        for index in range(count):
            x0 = snap(-span / 2 + index * (part.width + CCM_SPACE))
            boxes.append((x0, y0, snap(x0 + part.width), snap(y0 + part.length)))

    drawn = _Half()
    for box in boxes:
        _unit(drawn.put, box, "cmc", "vss", plate=False)
    for shape_name, box, _ in drawn.shapes:
        add_shape(cell, shape_name, box)
    grow = rule("met3_over_capm")
    bx0 = min(box[0] for box in boxes)
    bx1 = max(box[2] for box in boxes)
    by0 = min(box[1] for box in boxes)
    by1 = max(box[3] for box in boxes)
    # The plate spans the wider frame too, so that no gap between Ccm and a
    # ring unit is left bare of met3 (capm.2b measures plate to plate).
    reach = max(-sense.frame[0], -reference.frame[0], snap(bx1 + grow))
    add_shape(cell, "met3", (-reach, 0.0, reach, gap))
    inset = patch_inset()
    strap = (snap(bx0 + inset), snap(by0 + inset), snap(bx1 - inset), snap(by1 - inset))
    add_shape(cell, "met4", strap)

    # rails up the sides of Cc, then met2 arms under its shield straps to
    # the cmc drops
    bar = _moved(sense.bars["cmc"], sense_dy)
    drop_x = max(abs(x) for _, x in sense.drops["cmc"])
    rail_x = snap(max(-sense.frame[0], bx1) + RAIL_CLEARANCE + RAIL_WIDTH / 2)
    bar_y = snap((bar[1] + bar[3]) / 2)
    arm_y = snap((strap[1] + strap[3]) / 2)
    half = RAIL_WIDTH / 2
    arm = ARM_WIDTH / 2
    for sign in (-1, 1):
        x = sign * rail_x
        add_shape(cell, "met4", (min(x - half, sign * strap[2]), snap(arm_y - half),
                            max(x + half, sign * strap[2]), snap(arm_y + half)))
        add_shape(cell, "met4", (snap(x - half), snap(arm_y - half), snap(x + half), snap(bar_y + half)))
        add_shape(cell, "met3", (snap(x - half), snap(bar_y - half), snap(x + half), snap(bar_y + half)))
        for cut_name in ("via3", "via2"):
            cut = rule(f"{cut_name}_size") / 2
            add_shape(cell, cut_name, (snap(x - cut), snap(bar_y - cut),
                                  snap(x + cut), snap(bar_y + cut)))
        outer = snap(x + sign * (rule("via2_size") / 2 + rule("met2_over_via2_one_way")))
        add_shape(cell, "met2", (min(outer, sign * drop_x), snap(bar_y - arm),
                            max(outer, sign * drop_x), snap(bar_y + arm)))
    return boxes


# ---------------------------------------------------------------------------
# GDS
# ---------------------------------------------------------------------------
def write_gds(array, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(array.cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def write_all(sizing_path, out_dir):
    """Both capacitor cells into OUT_DIR/CELL.gds; returns the paths."""
    table = sizing.load(sizing_path)
    source = str(sizing_path)
    return [write_gds(array, Path(out_dir) / f"{array.cell.name}.gds")
            for array in (cds_sw_capacitors(table, source), sc_cmfb_capacitors(table, source))]
