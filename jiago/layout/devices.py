# ===========================================================================
# devices.py
# Netlist devices and their drawn finger rows
# ===========================================================================
"""A device is drawn in its row's frame: x as in the cell, y measured from
the diffusion's edge that faces the routing channel, positive toward it.
The regions of one source or drain net join on a met1 bar over the gate
strap (the near bar), the other net's on a met1 bar beyond the diffusion
(the far bar) or on the row's supply rail. Each joined net and the gate
come out as one via1 at its own column, where the channel takes over."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from jiago.layout.layers import rule, snap, snap_up
from jiago.layout.primitives import (Drawing, LayoutError, cut, finger_row, strap_gap,
                                     strap_height, strip_width)


# ---------------------------------------------------------------------------
# Models
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Model:
    polarity: str
    low_threshold: bool


MODELS = {
    "sky130_fd_pr__nfet_01v8":     Model("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": Model("n", True),
    "sky130_fd_pr__pfet_01v8":     Model("p", False),
    "sky130_fd_pr__pfet_01v8_lvt": Model("p", True),
}

# Drawn in cells of their own
LEFT_OUT = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int = 1

    @property
    def kind(self):
        try:
            return MODELS[self.model]
        except KeyError:
            raise LayoutError(f"device {self.name}: model {self.model!r} is not one "
                              f"that the channel generator draws") from None

    @property
    def polarity(self):
        return self.kind.polarity

    @property
    def low_threshold(self):
        return self.kind.low_threshold

    def spice(self):
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"W={self.width:g} L={self.length:g} mult={self.fingers} m={self.fingers}")


# ---------------------------------------------------------------------------
# Rendered netlists
# ---------------------------------------------------------------------------
@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    left_out: list = field(default_factory=list)

    def block_ports(self):
        """The cell's ports, then the nets of left-out devices that are no port."""
        ports = list(self.ports)
        for _, _, nets in self.left_out:
            ports += [net for net in nets if net not in ports]
        return ports

    def schematic(self, name=None):
        """The transistors alone, as a subcircuit over `block_ports`."""
        lines = [f".subckt {name or self.name} {' '.join(self.block_ports())}"]
        lines += [device.spice() for device in self.devices]
        lines.append(f".ends {name or self.name}")
        return "\n".join(lines) + "\n"


NUMBER = re.compile(r"^([-+0-9.eE]+)(u?)$")


def _number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise LayoutError(f"{where}: {text!r} is not a number")
    return float(match.group(1))


def _lines(text):
    """Logical lines, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(text, cell=None):
    """Ports and transistors of one subcircuit (the first unless `cell`)."""
    name, ports, devices, left_out = None, None, [], []
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is None and (cell is None or words[1] == cell):
                name, ports = words[1], words[2:]
            continue
        if keyword == ".ends":
            if name is not None:
                break
            continue
        if name is None or keyword[0] not in "xm":
            continue
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        model, nets = words[split - 1], words[1:split - 1]
        if model in LEFT_OUT:
            left_out.append((words[0], model, nets))
            continue
        if len(nets) != 4:
            raise LayoutError(f"{words[0]}: a transistor needs four nets, not {len(nets)}")
        values = {}
        for word in words[split:]:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        for key in ("w", "l"):
            if key not in values:
                raise LayoutError(f"{words[0]}: no {key.upper()}")
        fingers = _number(values.get("m", values.get("mult", "1")), words[0])
        if fingers != int(fingers) or fingers < 1:
            raise LayoutError(f"{words[0]}: m={values.get('m')} is no whole count of fingers")
        drain, gate, source, body = nets
        devices.append(Device(words[0], model, drain, gate, source, body,
                              _number(values["w"], words[0]), _number(values["l"], words[0]),
                              int(fingers)))
    if name is None:
        raise LayoutError(f"no subcircuit {cell}" if cell else "no subcircuit")
    return Netlist(name, ports, devices, left_out)


def read_netlist(path, cell=None):
    return parse_netlist(Path(path).read_text(), cell)


# ---------------------------------------------------------------------------
# Row frame
# ---------------------------------------------------------------------------
class RowDrawing(Drawing):
    """Draws in a row's frame and returns boxes in that frame.

    `origin` is the cell y of the frame's zero, `toward` is +1 when the
    channel lies above the row and -1 when it lies below."""

    def __init__(self, cell, origin, toward):
        super().__init__(cell)
        self.origin = snap(origin)
        self.toward = toward

    def cell_y(self, y):
        return snap(self.origin + self.toward * y)

    def rect(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        super().rect(name, x0, self.cell_y(y0), x1, self.cell_y(y1))
        return (x0, y0, x1, y1)


# ---------------------------------------------------------------------------
# Frame dimensions
# ---------------------------------------------------------------------------
def band():
    """Bottom and top of the strap, near bar and gate pad band."""
    low = strap_gap()
    return low, snap(low + strap_height())


def pad_half():
    return snap_up(rule("via1_size") / 2 + rule("met1_over_via1_one_way"))


def pad_li_half():
    return snap_up(rule("mcon_size") / 2 + rule("li_over_licon_one_way"))


def row_offset():
    """Row start after the gate column: the pad, a met1 space, and the
    first region's strip, which starts that far inside the row."""
    end = rule("licon_gate_space") + rule("licon_size") + rule("diff_over_licon_one_way")
    first_strip = end - rule("licon_gate_space") - rule("licon_size") / 2 - strip_width() / 2
    return snap_up(pad_half() + rule("met1_space") - first_strip)


def far_band(width):
    """Bottom and top of a device's far bar, a met1 space past the near strips."""
    top = snap(-width - rule("met1_space"))
    return snap(top - strap_height()), top


# ---------------------------------------------------------------------------
# Device plan
# ---------------------------------------------------------------------------
@dataclass
class Pin:
    net: str
    device: str
    terminal: str
    x: float
    y: float
    row: str = ""


@dataclass
class Plan:
    """Where a device's parts fall, in x from its gate column."""
    device: Device
    near: str
    near_terminal: str
    far: str
    far_terminal: str
    to_rail: bool
    regions: list
    strips: list
    near_column: float
    far_column: float
    left: float
    right: float


def _probe_row(device):
    """A throwaway drawing of the finger row at x = 0, for its offsets."""
    drawing = Drawing(gdstk.Cell("probe"))
    return finger_row(drawing, 0.0, -device.width, device.width, device.length,
                      ["g"] * device.fingers, {"g": "top"}, strap_metal1=False)


def plan_device(device, rail, other_rail, pitch):
    """Choose the near and far nets and the pin columns of one device.

    Pin columns lie `pitch` apart from the gate column, on the device's
    right, each near the centre of the strips it joins."""
    nets = {"drain": device.drain, "source": device.source}
    for terminal in ("gate", "drain", "source"):
        net = getattr(device, terminal)
        if net == other_rail or (terminal == "gate" and net == rail):
            raise LayoutError(f"device {device.name}: {terminal} on supply {net}, which "
                              f"the channel does not route")

    if device.drain == rail and device.source == rail:
        near_terminal, far_terminal = None, "source"
    elif device.drain == device.source:
        near_terminal, far_terminal = "drain", None
    elif device.drain == rail:
        near_terminal, far_terminal = "source", "drain"
    else:
        near_terminal, far_terminal = "drain", "source"
    near = nets.get(near_terminal)
    far = nets.get(far_terminal)

    row = _probe_row(device)
    offset = row_offset()
    regions = []
    for index in range(len(row.regions)):
        if near_terminal is None:
            regions.append("far")
        elif far_terminal is None:
            regions.append("near")
        else:
            regions.append("far" if index % 2 == 0 else "near")
    strips = [(snap(box[0] + offset), snap(box[2] + offset)) for box in row.region_met1]

    # The near bar keeps a met1 space from the gate pad.
    first = max(1, math.ceil((2 * pad_half() + rule("met1_space")) / pitch - 1e-9))

    def nearest(side, taken):
        xs = [sum(strip) / 2 for strip, kind in zip(strips, regions) if kind == side]
        centre = sum(xs) / len(xs)
        step = max(first, round(centre / pitch))
        for distance in range(0, 4 * len(strips) + 4):
            for candidate in (step - distance, step + distance):
                if candidate >= first and candidate not in taken:
                    return candidate
        raise LayoutError(f"device {device.name}: no free column for its {side} bar")

    taken = set()
    near_column = far_column = None
    if near is not None:
        step = nearest("near", taken)
        taken.add(step)
        near_column = snap(step * pitch)
    to_rail = far == rail
    if far is not None and not to_rail:
        far_column = snap(nearest("far", taken) * pitch)

    half = pad_half()
    right = snap(row.x1 + offset)
    for column in (near_column, far_column):
        if column is not None:
            right = max(right, snap(column + half))
    return Plan(device, near, near_terminal, far, far_terminal, to_rail, regions, strips,
                near_column, far_column, -pad_li_half(), right)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
@dataclass
class Drawn:
    plan: Plan
    column: float
    row: object
    pins: list
    diff: tuple


def draw_device(drawing, plan, column, rail_top):
    """Draw a planned device with its gate column at x = `column`.

    `rail_top` is the frame y of the rail's met1 edge facing the device."""
    device = plan.device
    implant = "nsdm" if device.polarity == "n" else "psdm"
    x0 = snap(column + row_offset())
    row = finger_row(drawing, x0, -device.width, device.width, device.length,
                     ["g"] * device.fingers, {"g": "top"}, strap_metal1=False,
                     implant=implant)
    low, high = band()
    middle = snap((low + high) / 2)
    far_low, far_high = far_band(device.width)
    half = pad_half()
    pins = []

    # gate pad on the strap's li1
    strap = row.straps[0]
    drawing.rect("li1", column - pad_li_half(), low, strap.li[0], high)
    cut(drawing, "mcon", column, middle)
    drawing.rect("met1", column - half, low, column + half, high)
    cut(drawing, "via1", column, middle)
    pins.append(Pin(device.gate, device.name, "gate", snap(column), middle))

    # near bar over the strap
    near_strips = [box for box, kind in zip(row.region_met1, plan.regions) if kind == "near"]
    for box in near_strips:
        drawing.rect("met1", box[0], box[3], box[2], high)
    if plan.near is not None:
        x = snap(column + plan.near_column)
        drawing.rect("met1", min([box[0] for box in near_strips] + [x - half]), low,
                     max([box[2] for box in near_strips] + [x + half]), high)
        cut(drawing, "via1", x, middle)
        pins.append(Pin(plan.near, device.name, plan.near_terminal, x, middle))

    # far bar, or straight to the rail
    far_strips = [box for box, kind in zip(row.region_met1, plan.regions) if kind == "far"]
    if plan.to_rail:
        for box in far_strips:
            drawing.rect("met1", box[0], rail_top - strip_width(), box[2], box[1])
    elif plan.far is not None:
        for box in far_strips:
            drawing.rect("met1", box[0], far_low, box[2], box[1])
        x = snap(column + plan.far_column)
        drawing.rect("met1", min([box[0] for box in far_strips] + [x - half]), far_low,
                     max([box[2] for box in far_strips] + [x + half]), far_high)
        far_middle = snap((far_low + far_high) / 2)
        cut(drawing, "via1", x, far_middle)
        pins.append(Pin(plan.far, device.name, plan.far_terminal, x, far_middle))
    return Drawn(plan, snap(column), row, pins, (row.x0, -device.width, row.x1, 0.0))
