# ===========================================================================
# sizing.py
# Reader of the committed device sizing
# ===========================================================================
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from jiago.layout.layers import on_grid
from jiago.tables import DEVICES

DEFAULT_SIZING = Path("designs/cds_amp/sizing.toml")
MODELS = {name: kind.min_length for name, kind in DEVICES.items()}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float
    length: float
    fingers: int

    @property
    def total_width(self):
        return round(self.width * self.fingers, 6)


def load(path=DEFAULT_SIZING):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing file not found")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None


def device(sizing, cell, name, source="sizing"):
    try:
        entry = sizing[cell][name]
    except (KeyError, TypeError):
        raise SizingError(f"{source}: no [{cell}.{name}] table") from None
    if not isinstance(entry, dict):
        raise SizingError(f"{source}: {cell}.{name} is not a table")
    unknown = set(entry) - {"model", "w", "l", "fingers"}
    if unknown:
        raise SizingError(f"{source}: [{cell}.{name}] has unknown keys {sorted(unknown)}")
    for key in ("model", "w", "l", "fingers"):
        if key not in entry:
            raise SizingError(f"{source}: [{cell}.{name}] lacks {key!r}")
    model = entry["model"]
    if model not in MODELS:
        raise SizingError(f"{source}: [{cell}.{name}] model {model!r} is not one of {sorted(MODELS)}")
    width, length, fingers = entry["w"], entry["l"], entry["fingers"]
    for key, value in (("w", width), ("l", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{source}: [{cell}.{name}] {key} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"{source}: [{cell}.{name}] {key} = {value} is not a positive size")
        if not on_grid(value):
            raise SizingError(f"{source}: [{cell}.{name}] {key} = {value} is off the 5 nm grid")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"{source}: [{cell}.{name}] fingers must be a positive integer")
    if length < MODELS[model]:
        raise SizingError(f"{source}: [{cell}.{name}] l = {length} um is under the "
                          f"{MODELS[model]} um of {model}")
    if width < 0.42:
        raise SizingError(f"{source}: [{cell}.{name}] w = {width} um is under 0.42 um")
    return Device(name, model, float(width), float(length), fingers)


# ---------------------------------------------------------------------------
# MIM capacitors
# ---------------------------------------------------------------------------
MIM_MODEL = "cap_mim_m3_1"
MIM_F_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15
MIM_SIDE_MIN = 2.0


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    width: float
    length: float
    count: int

    @property
    def farads(self):
        """Nominal value: the kit grows each side by 0.15 um."""
        return (MIM_F_PER_UM2 * (self.width + MIM_GROWTH_UM) * (self.length + MIM_GROWTH_UM)
                * self.count)


def mim_side(unit_farads):
    """Side of a square unit of the given nominal value, on the grid."""
    side = math.sqrt(unit_farads / MIM_F_PER_UM2) - MIM_GROWTH_UM
    return round(max(side, MIM_SIDE_MIN) / 0.005) * 0.005


def capacitor(sizing, name, source="sizing"):
    try:
        entry = sizing["mim"][name]
    except (KeyError, TypeError):
        raise SizingError(f"{source}: no [mim.{name}] table") from None
    if not isinstance(entry, dict) or set(entry) != {"model", "w", "l", "count"}:
        raise SizingError(f"{source}: [mim.{name}] needs exactly model, w, l and count")
    if entry["model"] != MIM_MODEL:
        raise SizingError(f"{source}: [mim.{name}] model {entry['model']!r} is not {MIM_MODEL}")
    for key in ("w", "l"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < MIM_SIDE_MIN:
            raise SizingError(f"{source}: [mim.{name}] {key} = {value!r} is not a side of at "
                              f"least {MIM_SIDE_MIN} um")
        if not on_grid(value):
            raise SizingError(f"{source}: [mim.{name}] {key} = {value} is off the 5 nm grid")
    count = entry["count"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SizingError(f"{source}: [mim.{name}] count must be a positive integer")
    return Capacitor(name, MIM_MODEL, float(entry["w"]), float(entry["l"]), count)


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
def cell_devices(sizing, cell, source="sizing"):
    """Every transistor of one cell's table, by name."""
    entries = sizing.get(cell) if isinstance(sizing, dict) else None
    if not isinstance(entries, dict) or not entries:
        raise SizingError(f"{source}: no [{cell}] devices")
    return {name: device(sizing, cell, name, source) for name in entries}


def capacitors(sizing, source="sizing"):
    entries = sizing.get("mim") if isinstance(sizing, dict) else None
    if not isinstance(entries, dict) or not entries:
        raise SizingError(f"{source}: no [mim] capacitors")
    return {name: capacitor(sizing, name, source) for name in entries}


# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class InputPair:
    m1: Device
    m2: Device
    mt: Device


def input_pair(sizing, source="sizing"):
    m1 = device(sizing, "input_pair", "m1", source)
    m2 = device(sizing, "input_pair", "m2", source)
    mt = device(sizing, "input_pair", "mt", source)
    if (m1.model, m1.width, m1.length, m1.fingers) != (m2.model, m2.width, m2.length, m2.fingers):
        raise SizingError(f"{source}: m1 and m2 of input_pair differ")
    if m1.fingers % 8:
        raise SizingError(f"{source}: input_pair fingers ({m1.fingers}) must be a multiple of 8 "
                          "for two ABBA rows")
    if mt.fingers % 2:
        raise SizingError(f"{source}: tail fingers ({mt.fingers}) must be even")
    for part in (m1, mt):
        if part.model != "nfet_01v8":
            raise SizingError(f"{source}: input_pair.{part.name} must be nfet_01v8")
    return InputPair(m1, m2, mt)
