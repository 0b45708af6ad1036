# ===========================================================================
# spec.py
# Reader of jiago spec files
# ===========================================================================
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from jiago.kit import KITS

DEFAULT_SPEC = Path("specs/cds_amp.toml")
PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
PASSIVES     = ("high", "low", "nominal")
BUDGET_ROW   = "idd"

SPEC_KEYS   = {"include", "kit", "load_per_side_pf", "closed_loop_gain", "step_v",
               "current_budget_ua", "corner", "input_range", "spec"}
LIMITS_KEYS = {"kind", "kit", "corner", "spec"}
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
RANGE_KEYS  = ("pixel_min_v", "pixel_max_v", "pixel_difference_max_v", "vcmi_v", "vocm_fraction")
LIMITED     = ("corner", "current_budget_ua", "spec")


class SpecError(ValueError):
    def __init__(self, kind, message):
        super().__init__(message)
        self.kind = kind


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nominal"
    cap: str = "nominal"


@dataclass(frozen=True)
class InputRange:
    pixel_min_v: float
    pixel_max_v: float
    pixel_difference_max_v: float
    vcmi_v: float
    vocm_fraction: float

    def vocm_v(self, vdd):
        return vdd * self.vocm_fraction


@dataclass(frozen=True)
class Spec:
    path: Path
    corners: tuple
    load_per_side_pf: float
    closed_loop_gain: float
    step_v: float
    current_budget_ua: float
    input_range: InputRange
    kit: str = "sky130"
    limits_path: Path | None = None
    rows: list = field(default_factory=list)

    def supply_range(self):
        supplies = [corner.vdd for corner in self.corners]
        return min(supplies), max(supplies)

    def row(self, name):
        """Bound of a specification row, as (min, max) with None where open."""
        for row in self.rows:
            if row.get("name") == name:
                low, high = row.get("min"), row.get("max")
                for bound in (low, high):
                    if bound is not None and (isinstance(bound, bool)
                                              or not isinstance(bound, (int, float))):
                        raise SpecError("bad_value", f"{self.path}: row {name!r} bound is not a number")
                if low is None and high is None:
                    raise SpecError("missing_field", f"{self.path}: row {name!r} has no bound")
                return low, high
        raise SpecError("missing_field", f"{self.path}: no [[spec]] row named {name!r}")

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        names = ", ".join(corner.name for corner in self.corners)
        raise SpecError("unknown_corner", f"{self.path}: no corner named {name!r} (corners: {names})")


# ---------------------------------------------------------------------------
# Field checks
# ---------------------------------------------------------------------------
def read_toml(path):
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError("garbled", f"{path}: not valid TOML ({error})") from None


def refuse_unknown(source, table, known, where):
    unknown = set(table) - set(known)
    if unknown:
        raise SpecError("unknown_key", f"{source}: {where} has unknown keys {sorted(unknown)}")


def required(source, table, key, where):
    if key not in table:
        raise SpecError("missing_field", f"{source}: {where} lacks {key!r}")
    return table[key]


def number(source, value, name, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError("bad_value", f"{source}: {name} is not a number")
    if not math.isfinite(value):
        raise SpecError("bad_value", f"{source}: {name} = {value} is not finite")
    if positive and value <= 0:
        raise SpecError("bad_value", f"{source}: {name} = {value} is not positive")
    return float(value)


def choice(source, value, name, allowed):
    if value not in allowed:
        raise SpecError("bad_value", f"{source}: {name} = {value!r} is not one of {', '.join(allowed)}")
    return value


def check_kit(source, table):
    kit = table.get("kit", "sky130")
    if kit not in KITS:
        raise SpecError("bad_value", f"{source}: kit {kit!r} is not supported; jiago sizes for "
                                     f"{', '.join(KITS)}")
    return kit


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
def read_corner(source, entry, index):
    where = f"[[corner]] {entry.get('name', index)!r}"
    refuse_unknown(source, entry, CORNER_KEYS, where)
    for key in ("name", "process", "vdd", "temp"):
        required(source, entry, key, where)

    name = entry["name"]
    if not isinstance(name, str) or not name:
        raise SpecError("bad_value", f"{source}: {where} name must be a non-empty string")
    return Corner(name=name,
                  process=choice(source, entry["process"], f"{where} process", PROCESSES),
                  vdd=number(source, entry["vdd"], f"{where} vdd"),
                  temp=number(source, entry["temp"], f"{where} temp", positive=False),
                  res=choice(source, entry.get("res", "nominal"), f"{where} res", PASSIVES),
                  cap=choice(source, entry.get("cap", "nominal"), f"{where} cap", PASSIVES))


def read_corners(source, table):
    entries = table.get("corner")
    if not entries:
        raise SpecError("missing_field", f"{source}: no [[corner]] table")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpecError("bad_value", f"{source}: corner must be written as [[corner]] tables")

    corners = tuple(read_corner(source, entry, index) for index, entry in enumerate(entries, 1))
    seen = set()
    for corner in corners:
        if corner.name in seen:
            raise SpecError("repeated", f"{source}: corner {corner.name!r} is given twice")
        seen.add(corner.name)
    return corners


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
def read_rows(source, table):
    rows = table.get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise SpecError("bad_value", f"{source}: spec must be written as [[spec]] tables")
    return rows


def read_budget(source, rows):
    matches = [row for row in rows if row.get("name") == BUDGET_ROW]
    if not matches:
        raise SpecError("missing_field", f"{source}: no [[spec]] row named {BUDGET_ROW!r} "
                                         "to give the current budget")
    if len(matches) > 1:
        raise SpecError("repeated", f"{source}: row {BUDGET_ROW!r} is given twice")

    row = matches[0]
    where = f"row {BUDGET_ROW!r}"
    maximum = required(source, row, "max", where)
    if row.get("unit") != "uA":
        raise SpecError("bad_value", f"{source}: {where} unit is {row.get('unit')!r}, not 'uA'")
    return number(source, maximum, f"{where} max")


def read_limits(source, table):
    include = table["include"]
    if not isinstance(include, str) or not include:
        raise SpecError("bad_value", f"{source}: include must name a limits file")

    repeated = [key for key in LIMITED if key in table]
    if repeated:
        raise SpecError("repeated", f"{source}: {', '.join(repeated)} repeats what "
                                    f"{include} already gives")

    limits_path = (source.parent / include).resolve()
    if not limits_path.is_file():
        raise SpecError("missing_include", f"{source}: included file {include} "
                                           f"not found at {limits_path}")
    limits = read_toml(limits_path)
    refuse_unknown(limits_path, limits, LIMITS_KEYS, "limits file")
    check_kit(limits_path, limits)
    rows = read_rows(limits_path, limits)
    return limits_path, read_corners(limits_path, limits), rows, read_budget(limits_path, rows)


# ---------------------------------------------------------------------------
# Input levels
# ---------------------------------------------------------------------------
def read_input_range(source, table, corners):
    levels = required(source, table, "input_range", "spec file")
    if not isinstance(levels, dict):
        raise SpecError("bad_value", f"{source}: input_range must be a table")
    refuse_unknown(source, levels, RANGE_KEYS, "[input_range]")
    values = {key: number(source, required(source, levels, key, "[input_range]"),
                          f"input_range.{key}")
              for key in RANGE_KEYS}
    levels = InputRange(**values)

    lowest = min(corner.vdd for corner in corners)
    if levels.pixel_min_v >= levels.pixel_max_v:
        raise SpecError("bad_value", f"{source}: pixel_min_v must be below pixel_max_v")
    # Allow a picovolt, so decimal levels are not refused for binary rounding
    # of their difference (0.7 - 0.4 falls just short of 0.3).
    if levels.pixel_difference_max_v > levels.pixel_max_v - levels.pixel_min_v + 1e-12:
        raise SpecError("bad_value", f"{source}: pixel_difference_max_v exceeds the pixel span")
    for key in ("pixel_max_v", "vcmi_v"):
        if getattr(levels, key) > lowest:
            raise SpecError("bad_value", f"{source}: {key} is above the lowest supply ({lowest} V)")
    if levels.vocm_fraction >= 1:
        raise SpecError("bad_value", f"{source}: vocm_fraction must be below 1")
    return levels


# ---------------------------------------------------------------------------
# Spec file
# ---------------------------------------------------------------------------
def load(path=DEFAULT_SPEC):
    path = Path(path)
    if not path.is_file():
        raise SpecError("missing_file", f"{path}: spec file not found")
    table = read_toml(path)
    refuse_unknown(path, table, SPEC_KEYS, "spec file")
    kit = check_kit(path, table)

    if "include" in table:
        limits_path, corners, rows, budget = read_limits(path, table)
    else:
        limits_path = None
        rows = read_rows(path, table)
        if any(row.get("name") == BUDGET_ROW for row in rows):
            raise SpecError("repeated", f"{path}: row {BUDGET_ROW!r} repeats current_budget_ua")
        corners = read_corners(path, table)
        budget = number(path, required(path, table, "current_budget_ua", "spec file"),
                        "current_budget_ua")

    def positive(key):
        return number(path, required(path, table, key, "spec file"), key)

    return Spec(path=path,
                corners=corners,
                load_per_side_pf=positive("load_per_side_pf"),
                closed_loop_gain=positive("closed_loop_gain"),
                step_v=positive("step_v"),
                current_budget_ua=budget,
                input_range=read_input_range(path, table, corners),
                kit=kit,
                limits_path=limits_path,
                rows=rows)
