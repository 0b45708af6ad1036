# ===========================================================================
# guard_ring.py
# Guard rings of the drawn cells against their generators' declarations
# ===========================================================================
"""A generator module under jiago.layout declares its rings with a function
guard_rings(design, source), which returns for a loaded sizing a dictionary
of drawn cell to rings, each a dictionary with name, kind ("p" or "n"),
width (of the tap, um), pitch (of the contacts, um) and guards, the box
(x0, y0, x1, y1) in um that the tap leaves clear. A cell drawn with no ring
is declared with an empty list."""

import importlib
import math
import pkgutil
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

import jiago.layout
from jiago import sizing
from jiago.layout.layers import GRID, layer, rule
from jiago.layout.primitives import LayoutError

IMPLANTS = {"p": ("psdm",), "n": ("nsdm", "nwell")}

# The li1 and met1 frames land one cut with its one-way enclosure on both
# sides, centred on the tap, as guard_ring draws them.
FRAMES = {
    "li1":  rule("licon_size") + 2 * rule("li_over_licon_one_way"),
    "met1": rule("mcon_size") + 2 * rule("met1_over_mcon_one_way"),
}

# Each cut of the ring with the layers that must hold it
CUTS = {
    "licon1": ("tap", "li1"),
    "mcon":   ("li1", "met1"),
}
CUT_SPACE = {"licon1": rule("licon_space"), "mcon": rule("mcon_space")}
CUT_SIZE  = {"licon1": rule("licon_size"), "mcon": rule("mcon_size")}

READ = ("tap", "licon1", "li1", "mcon", "met1", "psdm", "nsdm", "nwell")
KEYS = ("name", "kind", "width", "pitch", "guards")


class GuardRingError(ValueError):
    pass


@dataclass(frozen=True)
class Declared:
    cell: str
    name: str
    kind: str
    width: float
    pitch: float
    guards: tuple


@dataclass
class Verdict:
    """One printed line: a ring, or the cell itself where `ring` is empty."""
    cell: str
    ring: str = ""
    kind: str = ""
    width: float = 0.0
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults


# ---------------------------------------------------------------------------
# Declarations
# ---------------------------------------------------------------------------
def declared_ring(cell, entry):
    if not isinstance(entry, dict) or set(entry) != set(KEYS):
        raise GuardRingError(f"{cell}: a ring declaration needs exactly {', '.join(KEYS)}, "
                             f"not {entry!r}")
    if entry["kind"] not in IMPLANTS:
        raise GuardRingError(f"{cell}: ring {entry['name']} has kind {entry['kind']!r}, "
                             f"not p or n")
    guards = tuple(float(value) for value in entry["guards"])
    if len(guards) != 4 or guards[2] <= guards[0] or guards[3] <= guards[1]:
        raise GuardRingError(f"{cell}: ring {entry['name']} guards {entry['guards']!r}, "
                             f"not a box x0, y0, x1, y1")
    width, pitch = float(entry["width"]), float(entry["pitch"])
    if width <= 0 or pitch <= 0:
        raise GuardRingError(f"{cell}: ring {entry['name']} has width {width} um and "
                             f"pitch {pitch} um")
    return Declared(cell, str(entry["name"]), entry["kind"], width, pitch, guards)


def declarations(design, source="sizing"):
    """Every generator's rings, by cell."""
    found = {}
    for module_info in sorted(pkgutil.iter_modules(jiago.layout.__path__),
                              key=lambda info: info.name):
        module = importlib.import_module(f"jiago.layout.{module_info.name}")
        declare = getattr(module, "guard_rings", None)
        if declare is None:
            continue
        for cell, entries in declare(design, source=source).items():
            if cell in found:
                raise GuardRingError(f"cell {cell} is declared by two generators")
            rings = [declared_ring(cell, entry) for entry in entries]
            names = [ring.name for ring in rings]
            if len(set(names)) != len(names):
                raise GuardRingError(f"{cell}: two rings share a name in {names}")
            found[cell] = rings
    return found


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------
def _place(box, dbu):
    return (f"x {box.left * dbu:.3f} to {box.right * dbu:.3f}, "
            f"y {box.bottom * dbu:.3f} to {box.top * dbu:.3f} um")


def _band(outer, inner):
    return kdb.Region(outer) - kdb.Region(inner)


def _side(box, inner):
    centre = box.center()
    if centre.y < inner.bottom:
        return "bottom"
    if centre.y > inner.top:
        return "top"
    return "left" if centre.x < inner.left else "right"


def _sides(outer, inner):
    """Bottom and top bars with their corners, then the sides between them."""
    return {
        "bottom": kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top":    kdb.Box(outer.left, inner.top, outer.right, outer.top),
        "left":   kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right":  kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def band_faults(name, drawn, outer, inner, dbu, absent):
    """Gaps and thin places of a layer that must fill the band between
    `outer` and `inner`; `absent` is said when none of it is there."""
    band = _band(outer, inner)
    covered = (drawn & band).merged()
    if covered.is_empty():
        return [absent]
    missing = (band - drawn).merged()
    if missing.is_empty():
        return []

    closed = any(polygon.holes() for polygon in covered.each())
    beyond = _band(outer.enlarged(1, 1), outer)
    inside = kdb.Region(inner)
    width = outer.right - inner.right
    faults, gaps = [], 0
    for polygon in missing.each():
        piece = kdb.Region(polygon)
        grown = piece.sized(1)
        box = polygon.bbox()
        crosses = not (grown & beyond).is_empty() and not (grown & inside).is_empty()
        if crosses and not closed:
            gaps += 1
            faults.append(f"gap in {name} at {_place(box, dbu)}")
            continue
        side = _side(box, inner)
        short = box.height() if side in ("bottom", "top") else box.width()
        faults.append(f"{name} {(width - short) * dbu:.3f} um wide on the {side} side, "
                      f"under {width * dbu:.3f} um, at {_place(box, dbu)}")
    if not closed and not gaps:
        faults.append(f"{name} is not one closed loop")
    return faults


def cut_faults(name, cuts, landings, outer, inner, pitch, dbu):
    """Cuts outside their landings, a side with none, and a side whose cuts
    stand further apart than the drawn pitch."""
    if cuts.is_empty():
        return [f"no {name} on the ring at {_place(outer, dbu)}"]
    faults = []
    for landing_name, landing in landings.items():
        off = cuts.not_inside(landing)
        if not off.is_empty():
            faults.append(f"{off.count()} {name} off the {landing_name} "
                          f"at {_place(off.bbox(), dbu)}")

    step = round(max(pitch, CUT_SIZE[name] + CUT_SPACE[name]) / dbu)
    slack = round(GRID / dbu)
    for side, box in _sides(outer, inner).items():
        on_side = cuts.inside(kdb.Region(box))
        if on_side.is_empty():
            faults.append(f"no {name} on the {side} side at {_place(box, dbu)}")
            continue
        along_x = side in ("bottom", "top")
        centres = sorted((cut.bbox().center().x if along_x else cut.bbox().center().y)
                         for cut in on_side.each())
        for first, second in zip(centres, centres[1:]):
            if second - first > step + slack:
                axis = "x" if along_x else "y"
                faults.append(f"{name} missing on the {side} side between {axis} "
                              f"{first * dbu:.3f} and {second * dbu:.3f} um")
    return faults


# ---------------------------------------------------------------------------
# Cells and rings
# ---------------------------------------------------------------------------
def check_ring(regions, ring, dbu):
    guarded = kdb.DBox(*ring.guards).to_itype(dbu)
    width = round(ring.width / dbu)
    outer = guarded.enlarged(width, width)
    band = _band(outer, guarded)
    verdict = Verdict(ring.cell, ring.name, ring.kind, ring.width)

    # tap
    if (regions["tap"] & band).is_empty():
        verdict.faults.append(f"ring not found: no tap in its band at {_place(outer, dbu)}")
        return verdict
    verdict.faults += band_faults("tap", regions["tap"], outer, guarded, dbu, "")

    # implants
    for implant in IMPLANTS[ring.kind]:
        bare = (band - regions[implant]).merged()
        if not bare.is_empty():
            verdict.faults.append(f"{implant} missing over the tap at {_place(bare.bbox(), dbu)}")

    # li1 and met1 frames
    # Round the inset up, so a frame that the generator centred half a grid
    # either way still covers the band.
    for name, frame in FRAMES.items():
        inset = math.ceil((width - round(frame / dbu)) / 2)
        frame_outer = outer.enlarged(-inset, -inset)
        verdict.faults += band_faults(name, regions[name], frame_outer,
                                      guarded.enlarged(inset, inset), dbu,
                                      f"no {name} frame on the ring at {_place(frame_outer, dbu)}")

    # contacts
    for name, landing_names in CUTS.items():
        cuts = regions[name].overlapping(band)
        landings = {landing: regions[landing] for landing in landing_names}
        verdict.faults += cut_faults(name, cuts, landings, outer, guarded, ring.pitch, dbu)
    return verdict


def undeclared_rings(regions, rings, dbu):
    """Closed tap loops that no declaration names."""
    bands = kdb.Region()
    for ring in rings:
        guarded = kdb.DBox(*ring.guards).to_itype(dbu)
        width = round(ring.width / dbu)
        bands += _band(guarded.enlarged(width, width), guarded)
    faults = []
    for polygon in regions["tap"].each():
        if polygon.holes() and kdb.Region(polygon).interacting(bands).is_empty():
            faults.append(f"tap ring not declared at {_place(polygon.bbox(), dbu)}")
    return faults


def check_cell(path, cell_name, rings):
    path = Path(path)
    if not path.is_file():
        return [Verdict(cell_name, faults=[f"no GDS at {path}"])]
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [Verdict(cell_name, faults=[f"{path} not read: {error}"])]
    cell = layout.cell(cell_name)
    if cell is None:
        return [Verdict(cell_name, faults=[f"no cell {cell_name} in {path}"])]

    regions = {}
    for name in READ:
        index = layout.find_layer(*layer(name).pair)
        shapes = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        regions[name] = shapes.merged()
    verdicts = [check_ring(regions, ring, layout.dbu) for ring in rings]
    extra = undeclared_rings(regions, rings, layout.dbu)
    if extra or not rings:
        verdicts.append(Verdict(cell_name, faults=extra))
    return verdicts


def check_folder(folder, declared):
    """Every cell that a generator declares or that has a GDS in `folder`."""
    folder = Path(folder)
    drawn = {path.stem for path in folder.glob("*.gds")}
    verdicts = []
    for cell in sorted(set(declared) | drawn):
        if cell not in declared:
            verdicts.append(Verdict(cell, faults=["no generator declares its guard rings"]))
            continue
        verdicts += check_cell(folder / f"{cell}.gds", cell, declared[cell])
    return verdicts


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def line(verdict):
    if verdict.ring:
        head = f"{verdict.cell:<14s} {verdict.ring:<10s} {verdict.kind}  {verdict.width:.3f} um"
    else:
        head = f"{verdict.cell:<14s} {'(cell)':<10s} -  -"
    if verdict.passed:
        tail = "pass" if verdict.ring else "pass: no ring declared, none drawn"
        return f"{head}  {tail}"
    return f"{head}  FAIL: " + "; ".join(verdict.faults)


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def main(sizing_path, folder):
    started = time.monotonic()
    try:
        design = sizing.load(sizing_path)
        declared = declarations(design, source=str(sizing_path))
    except (sizing.SizingError, LayoutError, GuardRingError) as error:
        print(f"check-guard-ring: FAIL: {error}")
        return 1
    if not Path(folder).is_dir():
        print(f"check-guard-ring: FAIL: no layout folder {folder}")
        return 1

    verdicts = check_folder(folder, declared)
    for verdict in verdicts:
        print(line(verdict))
    rings = sum(1 for verdict in verdicts if verdict.ring)
    cells = len({verdict.cell for verdict in verdicts})
    failed = sum(1 for verdict in verdicts if not verdict.passed)
    result = "FAIL" if failed or not verdicts else "PASS"
    print(f"check-guard-ring: {_count(rings, 'ring')} in {_count(cells, 'cell')}, "
          f"{failed} failed, {time.monotonic() - started:.2f} s: {result}")
    return 1 if result == "FAIL" else 0
