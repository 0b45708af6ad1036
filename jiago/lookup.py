# ===========================================================================
# lookup.py
# Interpolation in the gm/ID tables
# ===========================================================================
import bisect
import math
from dataclasses import dataclass
from itertools import product

import numpy as np

from jiago import tables

LOG_QUANTITIES = ("id", "gm", "gds", "gmbs")
EDGE = 1e-9
# Look-ups kept for each table before the record starts again, so that a
# long refinement cannot grow it without bound.
REMEMBERED = 50_000


class LookupRangeError(ValueError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    """One device's small-signal figures, per um of width where scaled."""
    device: str
    length: float
    vds: float
    vsb: float
    vgs: float
    gm_id: float
    id_per_um: float
    gm_per_um: float
    gds_per_um: float
    gmbs_per_um: float
    cgg_per_um: float
    cgs_per_um: float
    cgd_per_um: float
    cdd_per_um: float
    vth: float
    vdsat: float

    @property
    def gm_ro(self):
        return self.gm_per_um / self.gds_per_um

    @property
    def ft(self):
        return self.gm_per_um / (2 * math.pi * self.cgg_per_um)


def _bracket(grid, value, name, context):
    """Grid indices and weights around a value; grid is a list of floats."""
    if not grid[0] - EDGE <= value <= grid[-1] + EDGE:
        raise LookupRangeError(f"{name} = {value:g} is outside {grid[0]:g} to {grid[-1]:g}"
                               f"{context()}")
    upper = bisect.bisect_left(grid, value - EDGE)
    if upper == 0 or abs(grid[upper] - value) <= EDGE:
        return [(upper, 1.0)]
    lower = upper - 1
    weight = (value - grid[lower]) / (grid[upper] - grid[lower])
    return [(lower, 1.0 - weight), (upper, weight)]


def _position(vgs_grid, vgs):
    """Neighbours and weight of a gate voltage on a slice; vgs_grid is a list."""
    upper = min(max(bisect.bisect_left(vgs_grid, vgs), 1), len(vgs_grid) - 1)
    lower = upper - 1
    weight = (vgs - vgs_grid[lower]) / (vgs_grid[upper] - vgs_grid[lower])
    return lower, upper, min(max(weight, 0.0), 1.0)


def _blend(first, second, weight, logarithmic):
    if logarithmic and first > 0 and second > 0:
        return math.exp(math.log(first) * (1 - weight) + math.log(second) * weight)
    return first * (1 - weight) + second * weight


def _interpolate(x, xp, fp):
    """np.interp of one value on lists, step for step: the same neighbours,
    slope and fallbacks, so the same bits. xp never falls."""
    if x != x:
        return x
    if x < xp[0]:
        return fp[0]
    if x >= xp[-1]:
        return fp[-1]
    j = bisect.bisect_right(xp, x) - 1
    if xp[j] == x:
        return fp[j]
    slope = (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j])
    result = slope * (x - xp[j]) + fp[j]
    if result != result:
        result = slope * (x - xp[j + 1]) + fp[j + 1]
        if result != result and fp[j] == fp[j + 1]:
            result = fp[j]
    return result


def _remember(record, key, value):
    if len(record) >= REMEMBERED:
        record.clear()
    record[key] = value


class Tables:
    """The gm/ID table of one corner.

    Every look-up is kept by its arguments and their types, since the
    sizer's fixed-point solves ask the same points many times over, and a
    numpy scalar asked for gives numpy scalars back."""

    def __init__(self, table, source="table"):
        self.meta = table["meta"]
        self.arrays = table["arrays"]
        self.source = source
        self.vgs = np.asarray(self.meta["vgs"], dtype=float)
        self.vds = np.asarray(self.meta["vds"], dtype=float)
        self.vsb = np.asarray(self.meta["vsb"], dtype=float)
        self.width = float(self.meta["finger_width"])
        self._grids = {"vgs": self.vgs.tolist(), "vds": self.vds.tolist(),
                       "vsb": self.vsb.tolist()}
        self._lengths = {}
        self._slice_cache = {}
        self._current_cache = {}
        self._density_cache = {}
        self._gm_id_cache = {}
        self._points = {}
        self._gates = {}
        self._densities = {}

    @classmethod
    def load(cls, path):
        return cls(tables.load(path), source=str(path))

    @property
    def corner(self):
        return self.meta["corner"]["name"]

    def lengths(self, device):
        return self._device(device)["lengths"]

    def _device(self, device):
        try:
            return self.meta["devices"][device]
        except KeyError:
            raise LookupRangeError(f"device {device!r} is not in {self.source}") from None

    def point(self, device, length, vds, vsb=0.0, gm_id=None, vgs=None, id_per_um=None):
        """Figures of `device` at L, VDS and VSB, and at one of gm/ID, VGS or
        current density (A/um).

        VDS and VSB are magnitudes, so a PMOS is asked with positive values."""
        # the point holds VSB as asked, so a zero's sign is part of the key
        key = (device, length, vds, vsb, gm_id, vgs, id_per_um, type(length), type(vds),
               type(vsb), type(gm_id), type(vgs), type(id_per_um), math.copysign(1.0, vsb))
        found = self._points.get(key)
        if found is None:
            if sum(value is not None for value in (gm_id, vgs, id_per_um)) != 1:
                raise ValueError("give exactly one of gm_id, vgs and id_per_um")
            found = OperatingPoint(device, length, vds, vsb,
                                   *self._figures(device, length, vds, vsb, gm_id, vgs,
                                                  id_per_um))
            _remember(self._points, key, found)
        return found

    def _figures(self, device, length, vds, vsb, gm_id, vgs, id_per_um):
        """vgs, gm/ID and the per-um figures of `point`, in field order."""
        slices = self._slices(device, length, vds, vsb)
        if vgs is not None:
            _bracket(self._grids["vgs"], vgs, "VGS", lambda: self._context(device))
        elif id_per_um is not None:
            log_density = self._log_density(slices, id_per_um)

        vgs_grid = self._grids["vgs"]
        totals = [0.0] * (1 + len(tables.QUANTITIES))
        for weight, key in slices:
            columns = self._columns(key)
            if gm_id is not None:
                slice_vgs = self._vgs_at_gm_id(key, gm_id)
            elif id_per_um is not None:
                slice_vgs = self._vgs_at_density(key, log_density)
            else:
                slice_vgs = vgs
            lower, upper, share = _position(vgs_grid, slice_vgs)
            totals[0] += weight * slice_vgs
            for index, (values, logarithmic) in enumerate(columns, start=1):
                totals[index] += weight * _blend(values[lower], values[upper], share, logarithmic)

        total = dict(zip(("vgs",) + tables.QUANTITIES, totals))
        width = self.width
        return (total["vgs"], total["gm"] / total["id"],
                total["id"] / width, total["gm"] / width,
                total["gds"] / width, total["gmbs"] / width,
                total["cgg"] / width, total["cgs"] / width,
                total["cgd"] / width, total["cdd"] / width,
                total["vth"], total["vdsat"])

    def _length_grid(self, device):
        if device not in self._lengths:
            self._lengths[device] = [float(value) for value in self._device(device)["lengths"]]
        return self._lengths[device]

    def _context(self, device):
        return f" for {device} at corner {self.corner}"

    def _slices(self, device, length, vds, vsb):
        """Weights and keys of the swept slices around L, VDS and VSB."""
        context = lambda: self._context(device)
        length_at = _bracket(self._length_grid(device), length, "L", context)
        vds_at = _bracket(self._grids["vds"], vds, "VDS", context)
        vsb_at = _bracket(self._grids["vsb"], vsb, "VSB", context)
        return [(lw * sw * dw, (device, li, si, di))
                for (li, lw), (si, sw), (di, dw) in product(length_at, vsb_at, vds_at)]

    def _columns(self, key):
        """Every quantity of one swept slice as a list of floats, kept once."""
        if key not in self._slice_cache:
            device, li, si, di = key
            self._slice_cache[key] = [
                (self.arrays[f"{device}/{quantity}"][li, si, di, :].astype(float).tolist(),
                 quantity in LOG_QUANTITIES)
                for quantity in tables.QUANTITIES]
        return self._slice_cache[key]

    # -----------------------------------------------------------------------
    # Current-only lookups
    # -----------------------------------------------------------------------
    def _current(self, key):
        """The drain current of one swept slice, as float64, kept once."""
        if key not in self._current_cache:
            device, li, si, di = key
            self._current_cache[key] = self.arrays[f"{device}/id"][li, si, di, :].astype(float)
        return self._current_cache[key]

    def density(self, device, length, vds, vsb, vgs):
        """Drain current per um at a gate voltage; the same interpolation as
        `point`, on the current alone."""
        key = (device, length, vds, vsb, vgs, type(length), type(vds), type(vsb), type(vgs))
        value = self._densities.get(key)
        if value is None:
            vgs_grid = self._grids["vgs"]
            _bracket(vgs_grid, vgs, "VGS", lambda: self._context(device))
            lower, upper, share = _position(vgs_grid, vgs)
            total = 0.0
            for weight, slice_key in self._slices(device, length, vds, vsb):
                current = self._current(slice_key)
                total += weight * _blend(float(current[lower]), float(current[upper]), share,
                                         True)
            value = total / self.width
            _remember(self._densities, key, value)
        return value

    def gate(self, device, length, vds, vsb, id_per_um):
        """Gate voltage at a current density; the same interpolation as
        `point`, on the current alone."""
        key = (device, length, vds, vsb, id_per_um, type(length), type(vds), type(vsb),
               type(id_per_um))
        value = self._gates.get(key)
        if value is None:
            slices = self._slices(device, length, vds, vsb)
            log_density = self._log_density(slices, id_per_um)
            value = 0.0
            for weight, slice_key in slices:
                value += weight * self._vgs_at_density(slice_key, log_density)
            _remember(self._gates, key, value)
        return value

    def _where(self, key):
        """Words for the swept slice of a lookup key, for errors."""
        device, li, si, di = key
        return (f" for {device} at L = {self._device(device)['lengths'][li]:g} um, "
                f"VDS = {self.vds[di]:g} V, VSB = {self.vsb[si]:g} V, corner {self.corner}")

    def _density_curve(self, key):
        """Least and greatest current density of one slice, and the log of
        its running maximum as a list, kept once."""
        if key not in self._density_cache:
            current = np.maximum.accumulate(self._current(key) / self.width)
            self._density_cache[key] = (float(current[0]), float(current[-1]),
                                        np.log(np.maximum(current, 1e-30)).tolist())
        return self._density_cache[key]

    def _log_density(self, slices, id_per_um):
        """np.log of a current density, once every slice is found to reach it."""
        for _, key in slices:
            low, high, _ = self._density_curve(key)
            if not low <= id_per_um <= high or id_per_um <= 0:
                raise LookupRangeError(f"ID/W = {id_per_um:.4g} A/um is outside {low:.3g} to "
                                       f"{high:.3g}{self._where(key)}")
        return float(np.log(id_per_um))

    def _vgs_at_density(self, key, log_density):
        return _interpolate(log_density, self._density_curve(key)[2], self._grids["vgs"])

    def _vgs_at_gm_id(self, key, gm_id):
        if key not in self._gm_id_cache:
            self._gm_id_cache[key] = self._gm_id_curve(key)
        low, high, branch, gate = self._gm_id_cache[key]
        if not low - EDGE <= gm_id <= high + EDGE:
            raise LookupRangeError(f"gm/ID = {gm_id:g} is outside {low:.3g} to {high:.3g}"
                                   f"{self._where(key)}")
        return float(_interpolate(gm_id, branch, gate))

    def _gm_id_curve(self, key):
        """The falling gm/ID branch of one slice above its peak, reversed so
        that it rises, with its gate voltages."""
        device, li, si, di = key
        current = self.arrays[f"{device}/id"][li, si, di, :].astype(float)
        gm = self.arrays[f"{device}/gm"][li, si, di, :].astype(float)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 0, gm / current, np.nan)
        if np.all(np.isnan(ratio)):
            raise LookupRangeError(f"no conducting point{self._where(key)}")
        peak = int(np.nanargmax(ratio))
        branch = np.minimum.accumulate(np.nan_to_num(ratio[peak:], nan=0.0))
        gate = self.vgs[peak:]
        return (float(branch[-1]), float(branch[0]), branch[::-1].tolist(),
                gate[::-1].tolist())
