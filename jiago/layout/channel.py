# ===========================================================================
# channel.py
# Device rows placed from a netlist and the met3 channel that joins them
# ===========================================================================
"""NMOS devices sit in one row over a p-tap rail, PMOS devices in an n-well
row under an n-tap rail, and the channel between the rows carries one met3
track for each net. Every pin rises or drops on met2 at a column of its own,
the NMOS row taking the even columns and the PMOS row the odd ones, and
meets its net's track through a via2."""

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from jiago.layout.devices import (Pin, RowDrawing, band, draw_device, far_band, plan_device,
                                  read_netlist)
from jiago.layout.layers import rule, snap, snap_up
from jiago.layout.primitives import Drawing, LayoutError, cut, tap

PITCH          = 0.42
ROW_PITCH      = 2 * PITCH
DEVICE_SPACE   = 0.30
TRACK_WIDTH    = 0.34
TRACK_PITCH    = 0.64
CHANNEL_MARGIN = 0.10
RAIL_WIDTH     = 0.48
TAP_WIDTH      = 0.41
TAP_PITCH      = 0.50
EDGE           = 0.30

PARITY = {"n": 0, "p": 1}
TOWARD = {"n": 1, "p": -1}


def column_width():
    return snap_up(rule("via2_size") + 2 * rule("met2_over_via2"))


def column_end():
    """How far a met2 column runs past the centre of a via1 or via2 at its end."""
    return snap_up(max(rule("via1_size") / 2 + rule("met2_over_via1_one_way"),
                       rule("via2_size") / 2 + rule("met2_over_via2_one_way")))


def track_end():
    return snap_up(rule("via2_size") / 2 + rule("met3_over_via2"))


# ---------------------------------------------------------------------------
# Devices and rails
# ---------------------------------------------------------------------------
def check_devices(devices):
    """Every model known, names unique; returns each row's body net."""
    if not devices:
        raise LayoutError("no devices to place")
    seen = set()
    bodies = {"n": [], "p": []}
    for device in devices:
        if device.name in seen:
            raise LayoutError(f"device {device.name} is listed twice")
        seen.add(device.name)
        if device.fingers < 1:
            raise LayoutError(f"device {device.name} has no finger")
        bodies[device.polarity].append(device)
    rails = {}
    for polarity, members in bodies.items():
        nets = sorted({device.body for device in members})
        if len(nets) > 1:
            names = ", ".join(f"{device.name} on {device.body}" for device in members
                              if device.body != nets[0])
            raise LayoutError(f"one {polarity}-row body net is drawn, but {names} differ "
                              f"from {nets[0]}")
        rails[polarity] = nets[0] if nets else None
    if rails["n"] is not None and rails["n"] == rails["p"]:
        raise LayoutError(f"both rows have their bodies on {rails['n']}")
    return rails


def signal_nets(device, rails):
    return [net for net in (device.drain, device.gate, device.source)
            if net not in rails.values()]


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
def pair_stacks(devices, rails):
    """Pair each NMOS with the unpaired PMOS that shares most nets with it.

    A stack is a dict from row to device; the stacks keep netlist order."""
    pmos = [device for device in devices if device.polarity == "p"]
    paired = set()
    stacks = []
    for device in devices:
        if device.polarity == "n":
            best, score = None, 0
            nets = set(signal_nets(device, rails))
            for partner in pmos:
                shared = len(nets & set(signal_nets(partner, rails)))
                if partner.name not in paired and shared > score:
                    best, score = partner, shared
            stack = {"n": device}
            if best is not None:
                paired.add(best.name)
                stack["p"] = best
            stacks.append(stack)
    position = {device.name: index for index, device in enumerate(devices)}
    stacks += [{"p": device} for device in pmos if device.name not in paired]
    return sorted(stacks, key=lambda stack: min(position[d.name] for d in stack.values()))


def order_stacks(stacks, rails, sides=None):
    """Chain the stacks, each next to the one it shares most nets with.

    `sides` may map nets to "left" or "right". Stacks on a left net then
    come first and stacks on a right net last, in the reverse of their
    chain, so that mirror-image ports at the two ends meet mirror-image runs
    of devices; a stack on both sides, or on neither, stays in the middle."""
    def nets(stack):
        return {net for device in stack.values() for net in signal_nets(device, rails)}

    def chain(group):
        remaining = list(group)
        order = [remaining.pop(0)] if remaining else []
        while remaining:
            last = nets(order[-1])
            best = max(range(len(remaining)),
                       key=lambda index: (len(last & nets(remaining[index])), -index))
            order.append(remaining.pop(best))
        return order

    groups = {"left": [], "middle": [], "right": []}
    for stack in stacks:
        touched = {(sides or {}).get(net) for net in nets(stack)} - {None}
        groups[touched.pop() if len(touched) == 1 else "middle"].append(stack)
    return chain(groups["left"]) + chain(groups["middle"]) + chain(groups["right"])[::-1]


def place(order, plans):
    """Gate column of every device. The devices of a stack start within a
    column pitch of each other, the narrower one centred on the wider one;
    the pitch lets a row whose columns come first start early."""
    cursor = {"n": 0.0, "p": 0.0}
    columns = {}
    rows = {"n": [], "p": []}
    for stack in order:
        start = max(cursor.values())
        widths = {row: plans[device.name].right - plans[device.name].left
                  for row, device in stack.items()}
        widest = max(widths.values())
        for row, device in sorted(stack.items()):
            plan = plans[device.name]
            left = max(cursor[row], start + (widest - widths[row]) / 2 - PITCH)
            step = math.ceil((left - plan.left - PARITY[row] * PITCH) / ROW_PITCH - 1e-9)
            column = snap((2 * step + PARITY[row]) * PITCH)
            columns[device.name] = column
            rows[row].append(device)
            cursor[row] = snap(column + plan.right + DEVICE_SPACE)
    return columns, rows


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
def slot(x):
    return int(round(x / PITCH))


@dataclass
class Track:
    index: int
    nets: list = field(default_factory=list)
    y: float = 0.0


def port_columns(ports, nets, rails, ends=None):
    """Port columns at the channel's two ends, as (port, side, x) from left
    to right.

    `ends` may give, for "left" and "right", ports to place next to the
    devices, from the devices outward, with None for a column left free; a
    port given for both ends has a column at each, and equal lists leave
    mirror-image columns. Every other port leaves at the end nearer the
    mean of its pins, further out, each end in port order."""
    ends = ends or {}
    slots = [slot(pin.x) for pins in nets.values() for pin in pins]
    low, high = min(slots), max(slots)
    middle = (low + high) / 2
    inner = {side: list(ends.get(side, [])) for side in ("left", "right")}
    for side, listed in inner.items():
        named = [port for port in listed if port is not None]
        for port in named:
            if port not in ports or port in rails.values():
                raise LayoutError(f"{port} is placed at the {side} end but is no signal port")
        if len(set(named)) != len(named):
            raise LayoutError(f"a port is placed twice at the {side} end: {named}")
    placed_inner = set(inner["left"]) | set(inner["right"])
    sides = {"left": [], "right": []}
    for port in ports:
        if port in rails.values() or port in placed_inner:
            continue
        pins = nets.get(port, [])
        mean = sum(slot(pin.x) for pin in pins) / len(pins) if pins else high
        sides["left" if mean < middle else "right"].append(port)
    left = sides["left"] + inner["left"][::-1]
    right = inner["right"] + sides["right"]
    columns = [(port, "left", snap((low - len(left) + index) * PITCH))
               for index, port in enumerate(left) if port is not None]
    columns += [(port, "right", snap((high + 1 + index) * PITCH))
                for index, port in enumerate(right) if port is not None]
    return columns


def assign_tracks(nets, columns, quiet=()):
    """Left-edge packing: one track for each net, nets sorted by left end.

    Nets in `quiet` are packed first, on the lowest tracks, each such track
    with one above it that carries only nets clear of the quiet nets on
    either side of it."""
    spans = {}
    named = list(nets) + [port for port, _, _ in columns if port not in nets]
    for index, net in enumerate(named):
        slots = [slot(pin.x) for pin in nets.get(net, [])]
        slots += [slot(x) for port, _, x in columns if port == net]
        if len(slots) >= 2:
            spans[net] = (min(slots), max(slots), index)
    # Two nets share a track when their met3 ends keep a met3 space.
    gap = math.ceil((2 * track_end() + rule("met3_space")) / PITCH - 1e-9)

    def fits(track, low):
        return not track.nets or low - spans[track.nets[-1]][1] >= gap

    def clear(low, high, neighbours):
        return all(high + gap <= spans[net][0] or spans[net][1] + gap <= low
                   for neighbour in neighbours for net in neighbour.nets)

    order = sorted(spans, key=lambda net: spans[net])
    tracks = []
    for net in (net for net in order if net in quiet):
        for track in tracks[::2]:
            if fits(track, spans[net][0]):
                track.nets.append(net)
                break
        else:
            tracks += [Track(len(tracks), [net]), Track(len(tracks) + 1)]
    guarded = {track.index for track in tracks[::2]}
    for net in (net for net in order if net not in quiet):
        low, high, _ = spans[net]
        for track in tracks:
            if track.index in guarded:
                continue
            neighbours = [tracks[index] for index in (track.index - 1, track.index + 1)
                          if index in guarded]
            if fits(track, low) and clear(low, high, neighbours):
                track.nets.append(net)
                break
        else:
            tracks.append(Track(len(tracks), [net]))
    return tracks, spans


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------
@dataclass
class Block:
    name: str
    rails: dict
    rows: dict
    drawn: dict
    pins: list
    tracks: list
    ports: dict
    verticals: list
    outline: tuple
    columns: list = field(default_factory=list)
    rail_boxes: dict = field(default_factory=dict)

    @property
    def width(self):
        return snap(self.outline[2] - self.outline[0])

    @property
    def height(self):
        return snap(self.outline[3] - self.outline[1])

    @property
    def area(self):
        return round(self.width * self.height, 4)

    def track_of(self, net):
        for track in self.tracks:
            if net in track.nets:
                return track
        return None


def draw_block(name, devices, ports, ends=None, quiet=()):
    """Place, draw and route `devices`; `ports` are labelled in their order,
    `ends` places some of them first at either end (see port_columns) and
    `quiet` nets keep clear of the other tracks (see assign_tracks).

    The block's `ports` give the side and x of each port's column, the left
    one for a port at both ends; `columns` lists them all."""
    devices = list(devices)
    rails = check_devices(devices)
    plans = {}
    for device in devices:
        other = rails["p" if device.polarity == "n" else "n"]
        plans[device.name] = plan_device(device, rails[device.polarity], other, ROW_PITCH)
    sides = {}
    for side, listed in (ends or {}).items():
        for port in listed:
            if port is not None:
                sides[port] = side if sides.get(port, side) == side else None
    order = order_stacks(pair_stacks(devices, rails), rails, sides)
    columns, rows = place(order, plans)

    # pins in x, for the router
    nets = {}
    for row in ("n", "p"):
        for device in rows[row]:
            for pin in _planned_pins(plans[device.name], columns[device.name], row):
                nets.setdefault(pin.net, []).append(pin)
    placed_columns = port_columns(ports, nets, rails, ends)
    tracks, spans = assign_tracks(nets, placed_columns, quiet)

    # rows and channel in y
    # The tracks pass over the near bars too, which carry nothing on met2 or
    # met3 but the columns, so the channel runs from diffusion to diffusion.
    low, high = band()
    deepest = {row: max((device.width for device in rows[row]), default=0.0)
               for row in ("n", "p")}
    count = max(len(tracks), 1)
    needed = 2 * CHANNEL_MARGIN + count * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH)
    well_reach = rule("lvtn_over_gate") + rule("nwell_over_lvtn")
    npc_top = (low + high) / 2 + rule("licon_size") / 2 + rule("npc_over_poly_licon")
    least = max(2 * npc_top + rule("npc_space"),
                2 * high + max(rule("poly_space"), rule("li_space"), rule("met1_space")),
                rule("ndiff_nwell_space") + well_reach)
    channel_bottom = 0.0
    channel_top = snap_up(max(needed, least))
    origin = {"n": channel_bottom, "p": channel_top}
    first = snap((channel_top - needed) / 2 + CHANNEL_MARGIN + TRACK_WIDTH / 2)
    for track in tracks:
        track.y = snap(first + track.index * TRACK_PITCH)

    cell = gdstk.Cell(name)
    drawing = Drawing(cell)
    frames = {row: RowDrawing(cell, origin[row], TOWARD[row]) for row in ("n", "p")}
    rail_top = {row: snap(far_band(deepest[row])[0] - rule("met1_space")) for row in ("n", "p")}

    # devices
    drawn = {}
    pins = []
    for row in ("n", "p"):
        for device in rows[row]:
            item = draw_device(frames[row], plans[device.name], columns[device.name],
                               rail_top[row])
            drawn[device.name] = item
            for pin in item.pins:
                pin.row = row
                pin.y = frames[row].cell_y(pin.y)
                pins.append(pin)

    # block ends
    features = [columns[name] + plans[name].left for name in columns]
    features += [x - column_width() / 2 for _, _, x in placed_columns]
    reach = rule("implant_over_diff") + max(well_reach, rule("nwell_over_pdiff"))
    x0 = snap(min(min(features) - EDGE,
                  min((drawn[d.name].diff[0] - reach for d in rows["p"]), default=math.inf)))
    features = [columns[name] + plans[name].right for name in columns]
    features += [x + column_width() / 2 for _, _, x in placed_columns]
    x1 = snap(max(max(features) + EDGE,
                  max((drawn[d.name].diff[2] + reach for d in rows["p"]), default=-math.inf)))

    # implants, threshold implant, wells, taps and rails
    rail_boxes = {}
    for row in ("n", "p"):
        if not rows[row]:
            continue
        frame = frames[row]
        margin = rule("implant_over_diff")
        implant = "nsdm" if row == "n" else "psdm"
        frame.rect(implant, min(drawn[d.name].diff[0] for d in rows[row]) - margin,
                   -deepest[row] - margin,
                   max(drawn[d.name].diff[2] for d in rows[row]) + margin, margin)
        for group in _threshold_groups(rows[row]):
            lvtn = rule("lvtn_over_gate")
            frame.rect("lvtn", drawn[group[0].name].diff[0] - lvtn,
                       -max(device.width for device in group) - lvtn,
                       drawn[group[-1].name].diff[2] + lvtn, lvtn)
        rail = (x0, snap(rail_top[row] - RAIL_WIDTH), x1, rail_top[row])
        centre = snap((rail[1] + rail[3]) / 2)
        well = rule("nwell_over_ntap") if row == "p" else 0.0
        tap(frame, x0 + well, centre - TAP_WIDTH / 2, x1 - well, centre + TAP_WIDTH / 2,
            kind="p" if row == "n" else "n", pitch=TAP_PITCH)
        frame.rect("met1", *rail)
        if row == "p":
            frame.rect("nwell", x0, centre - TAP_WIDTH / 2 - well, x1, well_reach)
        rail_y = sorted((frame.cell_y(rail[1]), frame.cell_y(rail[3])))
        rail_boxes[row] = (x0, rail_y[0], x1, rail_y[1])

    # channel
    verticals = []
    track_of = {net: track for track in tracks for net in track.nets}
    width = column_width() / 2
    end = column_end()
    for pin in pins:
        track = track_of.get(pin.net)
        ys = [pin.y] if track is None else [pin.y, track.y]
        box = drawing.rect("met2", pin.x - width, min(ys) - end, pin.x + width, max(ys) + end)
        if track is not None:
            cut(drawing, "via2", pin.x, track.y)
        verticals.append((pin.net, pin.x, box[1], box[3]))
    for port, _, x in placed_columns:
        box = drawing.rect("met2", x - width, channel_bottom, x + width, channel_top)
        if port in track_of:
            cut(drawing, "via2", x, track_of[port].y)
        verticals.append((port, x, box[1], box[3]))
        drawing.pin(port, "met2", box)
    half = TRACK_WIDTH / 2
    for track in tracks:
        for net in track.nets:
            low_slot, high_slot, _ = spans[net]
            drawing.rect("met3", low_slot * PITCH - track_end(), track.y - half,
                         high_slot * PITCH + track_end(), track.y + half)

    # supply ports on the rails
    for row, box in rail_boxes.items():
        if rails[row] in ports:
            drawing.pin(rails[row], "met1", box)

    (bx0, by0), (bx1, by1) = cell.bounding_box()
    outline = (snap(bx0), snap(by0), snap(bx1), snap(by1))
    placed = {}
    for port, side, x in placed_columns:
        placed.setdefault(port, (side, x))
    return cell, Block(name, rails, rows, drawn, pins, tracks, placed, verticals, outline,
                       placed_columns, {rails[row]: box for row, box in rail_boxes.items()})


def _planned_pins(plan, column, row):
    """Pins at their columns before the rows have a height."""
    pins = [Pin(plan.device.gate, plan.device.name, "gate", snap(column), 0.0, row)]
    if plan.near is not None:
        pins.append(Pin(plan.near, plan.device.name, plan.near_terminal,
                        snap(column + plan.near_column), 0.0, row))
    if plan.far is not None and not plan.to_rail:
        pins.append(Pin(plan.far, plan.device.name, plan.far_terminal,
                        snap(column + plan.far_column), 0.0, row))
    return pins


def _threshold_groups(devices):
    """Runs of neighbouring low-threshold devices in one row."""
    groups, run = [], []
    for device in devices:
        if device.low_threshold:
            run.append(device)
        elif run:
            groups.append(run)
            run = []
    if run:
        groups.append(run)
    return groups


# ---------------------------------------------------------------------------
# Netlist to GDS
# ---------------------------------------------------------------------------
def netlist_block(path, cell=None, name=None):
    """The transistors of a rendered netlist, drawn as one block."""
    netlist = read_netlist(path, cell)
    return netlist, draw_block(name or f"{netlist.name}_devices", netlist.devices,
                               netlist.block_ports())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jiago.layout.channel",
                                     description="draw a netlist's transistors as one block")
    parser.add_argument("netlist")
    parser.add_argument("--cell", help="subcircuit to draw (default: the first)")
    parser.add_argument("--name", help="cell name (default: SUBCIRCUIT_devices)")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", help="also write the transistor-only netlist here")
    arguments = parser.parse_args(argv)

    # build imports the assemblers, which import this module, so it is
    # loaded only here.
    from jiago.layout.build import write_gds

    netlist, (cell, block) = netlist_block(arguments.netlist, arguments.cell, arguments.name)
    write_gds(cell, Path(arguments.gds))
    if arguments.schematic:
        Path(arguments.schematic).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.schematic).write_text(netlist.schematic(block.name))
    print(f"{block.name}: {block.width:.3f} x {block.height:.3f} um, {block.area:.1f} um2, "
          f"{len(block.tracks)} tracks")


if __name__ == "__main__":
    main()
