# ===========================================================================
# cds_sw.py
# SC network: the Cs and Cf array joined to its switch block
# ===========================================================================
"""The switch block lies under the capacitor array, upside down so that its
vss rail faces the array, with the array's axis over the middle of the
block's end columns. Each net that the two share leaves the array's left
half, runs out on a met2 level of its own between them and rises into its
column at the block's left end; the right half is the mirror image of the
left with every net renamed to its partner. A net that leaves the array at
the top comes down in a lane outside the ring first. The levels nest: the
net nearest the axis takes the lowest level and the innermost column, so
no two nets of one metal cross. A vss shield runs between each two levels,
as between the array's bars, since the OTA inputs run beside the plates
that the switches drive.

sc_cmfb is assembled the same way."""

from dataclasses import dataclass

import gdstk

from jiago import netlist
from jiago.layout.capacitors import (CDS_SW_PARTNER, Pin, add_pin, add_shape,
                                     cds_sw_capacitors)
from jiago.layout.channel import PITCH, column_width, draw_block
from jiago.layout.devices import parse_netlist
from jiago.layout.layers import LAYERS, layer, rule, snap
from jiago.layout.primitives import LayoutError

# levels between the array and the block, a vss shield between each two
LEVEL_WIDTH  = 0.40
LEVEL_PITCH  = 1.40
SHIELD_WIDTH = 0.30
SHIELD_GAP   = 0.35
ARRAY_GAP    = 0.60
BLOCK_GAP    = 0.60

# runs over the array and lanes beside it
RUN_GAP      = 0.60
RUN_PITCH    = 1.20
LANE_GAP     = 1.00
LANE_PITCH   = 1.20
WIRE_WIDTH   = {"met3": 0.40, "met4": 0.60}
LANDING      = 0.50

# vss tie and pins
TIE_VIAS     = 3
PIN_LENGTH   = 0.80

PIN_LAYERS = {one.pair for name, one in LAYERS.items() if name.endswith(".pin")}
METALS     = ("met2", "met3", "met4")

CDS_SW_LEFT  = ("xinp", "csp", "outp")

# The OTA inputs float from the opening of phi1e until phi2 and keep any
# charge that a clock edge couples in, so they take tracks of their own.
CDS_SW_QUIET = ("xinp", "xinn")


@dataclass(frozen=True)
class Route:
    """A net of the left half from its array pin to its block column: the
    pin, the x of the column, the y of its level and, for a pin on the top
    edge, the y of its run over the array and the x of its lane."""
    net: str
    pin: Pin
    column: float
    level: float
    run: float = None
    lane: float = None

    @property
    def x(self):
        return snap((self.pin.box[0] + self.pin.box[2]) / 2)

    @property
    def width(self):
        return snap(self.pin.box[2] - self.pin.box[0])


@dataclass
class Assembly:
    """A drawn cell: its outline, its pins by port, the capacitor array as
    placed (at the cell's origin), the block with its box and its end
    columns (port, side, x) in the cell, the routes of the left half and
    the partner of every net."""
    cell: gdstk.Cell
    outline: tuple
    pins: dict
    array: object
    block: object
    block_box: tuple
    columns: list
    routes: list
    partner: dict

    def area(self):
        x0, y0, x1, y1 = self.outline
        return round((x1 - x0) * (y1 - y0), 3)


# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------
def _box(x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 <= x0 or y1 <= y0:
        raise LayoutError(f"empty rectangle at ({x0}, {y0})")
    return (x0, y0, x1, y1)


def _cut(shapes, name, x, y, net):
    half = rule(f"{name}_size") / 2
    shapes.append((name, _box(x - half, y - half, x + half, y + half), net))


def _mirrored(shapes, partner):
    return [(name, (-x1, y0, -x0, y1), partner.get(net, net))
            for name, (x0, y0, x1, y1), net in shapes]


def _gap(first, second):
    return max(second[0] - first[2], first[0] - second[2], second[1] - first[3],
               first[1] - second[3])


def check_apart(shapes):
    """Shapes of different nets on one metal keep that metal's space."""
    by_metal = {}
    for name, box, net in shapes:
        if name in METALS:
            by_metal.setdefault(name, []).append((box, net))
    for name, drawn in by_metal.items():
        for index, (box, net) in enumerate(drawn):
            for other, other_net in drawn[index + 1:]:
                if net != other_net and _gap(box, other) < rule(f"{name}_space") - 1e-9:
                    raise LayoutError(f"{net} and {other_net} come within "
                                      f"{rule(f'{name}_space')} um on {name} at {box}")


def _flatten(cell, source, move=None):
    """Copy the drawn shapes of `source` into `cell`, leaving out its pins
    and labels, which name nets that are no port of `cell`."""
    for polygon in source.polygons:
        if (polygon.layer, polygon.datatype) in PIN_LAYERS:
            continue
        copied = polygon.copy()
        if move is not None:
            move(copied)
        cell.add(copied)


# ---------------------------------------------------------------------------
# Array pins
# ---------------------------------------------------------------------------
def edge_of(array, pin):
    if pin.box[3] == array.outline[3]:
        return "top"
    if pin.box[1] == array.outline[1]:
        return "bottom"
    raise LayoutError(f"pin {pin.net} at {pin.box} is on neither the top nor the bottom edge")


def left_pin(array, net, partner):
    """The outermost pin of `net` on the left half, whose mirror image must
    be a pin of its partner."""
    found = [pin for pin in array.pins.get(net, []) if pin.box[2] <= 0]
    if not found:
        raise LayoutError(f"the array has no pin of {net} on its left half")
    pin = min(found, key=lambda one: one.box[0])
    mate = partner.get(net, net)
    image = (-pin.box[2], pin.box[1], -pin.box[0], pin.box[3])
    if not any(other.box == image and other.metal == pin.metal
               for other in array.pins.get(mate, [])):
        raise LayoutError(f"the pin of {net} at {pin.box} has no mirror image on {mate}")
    return pin


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------
def assemble(name, array, parsed, partner, left, quiet=()):
    """Join `array` and the transistors of `parsed` (a Netlist) into one
    cell. `left` names the shared nets that leave the array's left half,
    `partner` maps each net to its mirror image and `quiet` nets keep clear
    of the other tracks in the block."""
    ports = parsed.ports
    pins = [left_pin(array, net, partner) for net in left]
    down = sorted((pin for pin in pins if edge_of(array, pin) == "bottom"),
                  key=lambda pin: -pin.box[0])
    over = sorted((pin for pin in pins if edge_of(array, pin) == "top"),
                  key=lambda pin: pin.box[0])
    ordered = down + over

    # block, its mirrored columns under the array's axis
    # A quiet net's column runs the height of the block beside the columns
    # of other ports, so it is flanked by vss columns in slots left free.
    sequence = []
    for pin in ordered:
        around = [None, pin.net, None] if pin.net in quiet else [pin.net]
        for net in around:
            if net is not None or (sequence and sequence[-1] is not None):
                sequence.append(net)
    ends = {"left":  sequence,
            "right": [None if net is None else partner.get(net, net) for net in sequence]}
    block_cell, block = draw_block(f"{name}_devices", parsed.devices,
                                   parsed.block_ports(), ends, quiet)
    column_x = {(port, side): x for port, side, x in block.columns}
    lefts = [column_x[(pin.net, "left")] for pin in ordered]
    rights = [column_x[(partner.get(pin.net, pin.net), "right")] for pin in ordered]
    axis = snap((lefts[0] + rights[0]) / 2)
    if any(abs(one + other - 2 * axis) > 1e-6 for one, other in zip(lefts, rights)):
        raise LayoutError(f"{name}: the block's end columns are not mirror images")

    # levels, and the block under them
    count = len(ordered)
    top_level = snap(array.outline[1] - ARRAY_GAP - LEVEL_WIDTH / 2)
    levels = [snap(top_level - (count - 1 - index) * LEVEL_PITCH) for index in range(count)]
    block_top = snap(levels[0] - LEVEL_WIDTH / 2 - BLOCK_GAP)
    shift = snap(block_top + block.outline[1])

    def moved_box(box):
        return _box(box[0] - axis, shift - box[3], box[2] - axis, shift - box[1])

    block_box = moved_box(block.outline)

    # routes of the left half
    routes = []
    for index, pin in enumerate(ordered):
        column = snap(lefts[index] - axis)
        if pin in over:
            step = over.index(pin)
            lane = snap(array.outline[0] - LANE_GAP - WIRE_WIDTH["met4"] / 2 - step * LANE_PITCH)
            run = snap(array.outline[3] + RUN_GAP + WIRE_WIDTH["met4"] / 2 + step * RUN_PITCH)
            routes.append(Route(pin.net, pin, column, levels[index], run, lane))
        else:
            routes.append(Route(pin.net, pin, column, levels[index]))
        reach = routes[-1].lane if routes[-1].lane is not None else routes[-1].x
        if column + column_width() / 2 + rule("met2_space") > reach - LEVEL_WIDTH / 2:
            raise LayoutError(f"{name}: the column of {pin.net} lies under the array; "
                              f"the block is too narrow for it")

    # wiring of the left half, its mirror image, vss ties and shields
    half = []
    for route in routes:
        half += _route_shapes(route, block, axis, shift)
    first = column_x[(sequence[0], "left")]
    rail = moved_box(block.rail_boxes["vss"])
    for index, net in enumerate(sequence):
        if net is None:
            half += _flank_shapes(snap(first - index * PITCH - axis), block_box, rail)
    shapes = half + _mirrored(half, partner)
    tie = _tie_shapes(array, rail)
    shapes += tie + _shield_shapes(routes, tie)
    shapes += _pin_shapes(block, ports, axis, shift, block_box)
    width = column_width() / 2
    columns = [("met2", moved_box((x - width, y0, x + width, y1)), net)
               for net, x, y0, y1 in block.verticals]
    check_apart(shapes + columns)

    # cell
    cell = gdstk.Cell(name)
    _flatten(cell, array.cell)
    _flatten(cell, block_cell,
             lambda polygon: polygon.scale(1, -1, (0, 0)).translate(-axis, shift))
    for shape_name, box, _ in shapes:
        add_shape(cell, shape_name, box)

    # pins: every signal port at the bottom edge, the supplies on their rails
    cell_pins = {}
    labelled = set()
    for port, _, x in block.columns:
        if port in ports and port not in labelled:
            labelled.add(port)
            x = snap(x - axis)
            add_pin(cell, cell_pins, port, "met2",
                 _box(x - column_width() / 2, block_box[1], x + column_width() / 2,
                      block_box[1] + PIN_LENGTH))
    for net, box in block.rail_boxes.items():
        if net in ports:
            add_pin(cell, cell_pins, net, "met1", moved_box(box))
    missing = [port for port in ports if port not in cell_pins]
    if missing:
        raise LayoutError(f"{name}: no pin drawn for {', '.join(missing)}")

    (x0, y0), (x1, y1) = cell.bounding_box()
    ends_placed = [(port, side, snap(x - axis)) for port, side, x in block.columns]
    return Assembly(cell, (snap(x0), snap(y0), snap(x1), snap(y1)), cell_pins, array, block,
                    block_box, ends_placed, routes, dict(partner))


def _column_box(block, net, side, axis, shift):
    for port, x, y0, y1 in block.verticals:
        if port == net and any(column == (net, side, x) for column in block.columns):
            return _box(x - axis - column_width() / 2, shift - y1,
                        x - axis + column_width() / 2, shift - y0)
    raise LayoutError(f"the block has no {side} column of {net}")


def _landing(shapes, metal, x, y, net):
    """Down from `metal` to a met2 level at (x, y)."""
    if metal == "met4":
        _cut(shapes, "via3", x, y, net)
        shapes.append(("met3", _box(x - LANDING / 2, y - LANDING / 2,
                                    x + LANDING / 2, y + LANDING / 2), net))
    _cut(shapes, "via2", x, y, net)


def _route_shapes(route, block, axis, shift):
    net, pin, metal = route.net, route.pin, route.pin.metal
    half = LEVEL_WIDTH / 2
    shapes = []
    if route.lane is None:
        drop = route.x
        shapes.append((metal, _box(pin.box[0], route.level - route.width / 2,
                                   pin.box[2], pin.box[3]), net))
    else:
        drop = route.lane
        wire = WIRE_WIDTH[metal] / 2
        shapes.append((metal, _box(pin.box[0], pin.box[1], pin.box[2], route.run + wire), net))
        shapes.append((metal, _box(route.lane - wire, route.run - wire,
                                   pin.box[2], route.run + wire), net))
        shapes.append((metal, _box(route.lane - wire, route.level - wire,
                                   route.lane + wire, route.run + wire), net))
    _landing(shapes, metal, drop, route.level, net)

    column = _column_box(block, net, "left", axis, shift)
    shapes.append(("met2", _box(column[0], route.level - half, drop + half,
                                route.level + half), net))
    shapes.append(("met2", _box(column[0], column[1], column[2], route.level + half), net))
    return shapes


def _flank_shapes(x, block_box, rail):
    """A vss column in a free slot, from the block's bottom edge to its vss
    rail."""
    width = column_width() / 2
    shapes = [("met2", _box(x - width, block_box[1], x + width, rail[3]), "vss")]
    _cut(shapes, "via1", x, snap((rail[1] + rail[3]) / 2), "vss")
    return shapes


def _tie_shapes(array, rail):
    """The ring's met3 down to the block's vss rail, from the lowest vss pin
    of the left half and its mirror image.

    The met2 under the via2 keeps to the middle of the rail: the block's
    columns end less than a met2 space short of the rail's edge."""
    found = [pin for pin in array.pins.get("vss", []) if pin.box[2] <= 0]
    if not found:
        raise LayoutError("the array has no vss pin on its left half")
    pin = min(found, key=lambda one: one.box[1])
    x = snap((pin.box[0] + pin.box[2]) / 2)
    y = snap((rail[1] + rail[3]) / 2)
    pitch = rule("via1_size") + rule("via1_space")
    reach = snap((TIE_VIAS - 1) * pitch / 2 + rule("via1_size") / 2
                 + rule("met2_over_via1_one_way"))
    rise = snap(max(rule("via2_size") / 2 + rule("met2_over_via2"),
                    rule("via1_size") / 2 + rule("met2_over_via1")))
    width = snap(pin.box[2] - pin.box[0])
    shapes = [("met3", _box(pin.box[0], rail[1], pin.box[2], pin.box[1] + width), "vss"),
              ("met2", _box(x - reach, y - rise, x + reach, y + rise), "vss")]
    _cut(shapes, "via2", x, y, "vss")
    for index in range(TIE_VIAS):
        _cut(shapes, "via1", snap(x + (index - (TIE_VIAS - 1) / 2) * pitch), y, "vss")
    return shapes + _mirrored(shapes, {})


def _shield_shapes(routes, tie):
    """A vss bar between each two levels, across the cell from just inside
    the outer column, tied to the straps that it crosses."""
    straps = [box for name, box, _ in tie if name == "met3"]
    shapes = []
    for lower, upper in zip(routes, routes[1:]):
        y = snap((lower.level + upper.level) / 2)
        x0 = snap(upper.column + column_width() / 2 + SHIELD_GAP)
        shapes.append(("met2", _box(x0, y - SHIELD_WIDTH / 2, -x0, y + SHIELD_WIDTH / 2),
                       "vss"))
        for strap in straps:
            _cut(shapes, "via2", snap((strap[0] + strap[2]) / 2), y, "vss")
    return shapes


def _pin_shapes(block, ports, axis, shift, block_box):
    """Every port column down to the block's bottom edge."""
    shapes = []
    for port, side, _ in block.columns:
        if port in ports:
            column = _column_box(block, port, side, axis, shift)
            shapes.append(("met2", _box(column[0], block_box[1], column[2], column[3]), port))
    return shapes


# ---------------------------------------------------------------------------
# cds_sw
# ---------------------------------------------------------------------------
def cds_sw(table, source="sizing", name="cds_sw"):
    """The cell from a loaded sizing."""
    array = cds_sw_capacitors(table, source, name=f"{name}_capacitors")
    parsed = parse_netlist(netlist.render("cds_sw", table, source), "cds_sw")
    return assemble(name, array, parsed, CDS_SW_PARTNER, CDS_SW_LEFT, CDS_SW_QUIET)


def guard_rings(design, source="sizing"):
    """cds_sw draws no ring: it sits inside the outer ring of cds_amp."""
    return {"cds_sw": []}
