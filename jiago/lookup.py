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
        raise LookupRangeError(f"{name} = {value:g} is outside {grid[0]:g} to {grid[-1]:g}{context}")
    upper = bisect.bisect_left(grid, value - EDGE)
    if upper == 0 or abs(grid[upper] - value) <= EDGE:
        return [(upper, 1.0)]
    lower = upper - 1
    weight = (value - grid[lower]) / (grid[upper] - grid[lower])
    return [(lower, 1.0 - weight), (upper, weight)]


def _at_vgs(vgs_grid, columns, vgs):
    """Every quantity of one slice at a gate voltage; vgs_grid is a list."""
    upper = min(max(bisect.bisect_left(vgs_grid, vgs), 1), len(vgs_grid) - 1)
    lower = upper - 1
    weight = (vgs - vgs_grid[lower]) / (vgs_grid[upper] - vgs_grid[lower])
    weight = min(max(weight, 0.0), 1.0)
    result = {"vgs": vgs}
    for quantity, values in columns.items():
        first, second = float(values[lower]), float(values[upper])
        if quantity in LOG_QUANTITIES and first > 0 and second > 0:
            result[quantity] = math.exp(math.log(first) * (1 - weight) + math.log(second) * weight)
        else:
            result[quantity] = first * (1 - weight) + second * weight
    return result


class Tables:
    """The gm/ID table of one corner."""

    def __init__(self, table, source="table"):
        self.meta = table["meta"]
        self.arrays = table["arrays"]
        self.source = source
        self.vgs = np.asarray(self.meta["vgs"], dtype=float)
        self.vds = np.asarray(self.meta["vds"], dtype=float)
        self.vsb = np.asarray(self.meta["vsb"], dtype=float)
        self.width = float(self.meta["finger_width"])
        self._current_cache = {}
        self._slice_cache = {}
        self._density_cache = {}
        self._grids = {"vgs": self.vgs.tolist(), "vds": self.vds.tolist(),
                       "vsb": self.vsb.tolist()}
        self._lengths = {}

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
        if sum(value is not None for value in (gm_id, vgs, id_per_um)) != 1:
            raise ValueError("give exactly one of gm_id, vgs and id_per_um")
        context = f" for {device} at corner {self.corner}"
        length_at = _bracket(self._length_grid(device), length, "L", context)
        vds_at = _bracket(self._grids["vds"], vds, "VDS", context)
        vsb_at = _bracket(self._grids["vsb"], vsb, "VSB", context)
        if vgs is not None:
            _bracket(self._grids["vgs"], vgs, "VGS", context)

        total = {}
        for (li, lw), (si, sw), (di, dw) in product(length_at, vsb_at, vds_at):
            columns = self._columns(device, li, si, di)
            key = (device, li, si, di)
            if gm_id is not None:
                slice_vgs = self._vgs_at_gm_id(columns, gm_id, key)
            elif id_per_um is not None:
                slice_vgs = self._vgs_at_density(key, columns["id"], id_per_um)
            else:
                slice_vgs = vgs
            values = _at_vgs(self._grids["vgs"], columns, slice_vgs)
            weight = lw * sw * dw
            for key, value in values.items():
                total[key] = total.get(key, 0.0) + weight * value

        width = self.width
        return OperatingPoint(
            device=device, length=length, vds=vds, vsb=vsb, vgs=total["vgs"],
            gm_id=total["gm"] / total["id"],
            id_per_um=total["id"] / width, gm_per_um=total["gm"] / width,
            gds_per_um=total["gds"] / width, gmbs_per_um=total["gmbs"] / width,
            cgg_per_um=total["cgg"] / width, cgs_per_um=total["cgs"] / width,
            cgd_per_um=total["cgd"] / width, cdd_per_um=total["cdd"] / width,
            vth=total["vth"], vdsat=total["vdsat"])

    def _length_grid(self, device):
        if device not in self._lengths:
            self._lengths[device] = [float(value) for value in self._device(device)["lengths"]]
        return self._lengths[device]

    def _columns(self, device, li, si, di):
        """Every quantity of one swept slice as float64, kept once."""
        key = (device, li, si, di)
        if key not in self._slice_cache:
            self._slice_cache[key] = {
                quantity: self.arrays[f"{device}/{quantity}"][li, si, di, :].astype(float)
                for quantity in tables.QUANTITIES}
        return self._slice_cache[key]

    # -----------------------------------------------------------------------
    # Current-only lookups
    # -----------------------------------------------------------------------
    def _currents(self, device):
        """The drain current array of a device, as float64, kept once."""
        if device not in self._current_cache:
            self._current_cache[device] = self.arrays[f"{device}/id"].astype(float)
        return self._current_cache[device]

    def _slices(self, device, length, vds, vsb):
        context = f" for {device} at corner {self.corner}"
        length_at = _bracket(self._length_grid(device), length, "L", context)
        vds_at = _bracket(self._grids["vds"], vds, "VDS", context)
        vsb_at = _bracket(self._grids["vsb"], vsb, "VSB", context)
        currents = self._currents(device)
        for (li, lw), (si, sw), (di, dw) in product(length_at, vsb_at, vds_at):
            yield lw * sw * dw, (device, li, si, di), currents[li, si, di, :]

    def density(self, device, length, vds, vsb, vgs):
        """Drain current per um at a gate voltage; the same interpolation as
        `point`, on the current alone."""
        _bracket(self._grids["vgs"], vgs, "VGS", f" for {device} at corner {self.corner}")
        total = 0.0
        for weight, _, current in self._slices(device, length, vds, vsb):
            total += weight * _at_vgs(self._grids["vgs"], {"id": current}, vgs)["id"]
        return total / self.width

    def gate(self, device, length, vds, vsb, id_per_um):
        """Gate voltage at a current density; the same interpolation as
        `point`, on the current alone."""
        total = 0.0
        for weight, key, current in self._slices(device, length, vds, vsb):
            total += weight * self._vgs_at_density(key, current, id_per_um)
        return total

    def _where(self, key):
        """Words for the swept slice of a lookup key, for errors."""
        device, li, si, di = key
        return (f" for {device} at L = {self._device(device)['lengths'][li]:g} um, "
                f"VDS = {self.vds[di]:g} V, VSB = {self.vsb[si]:g} V, corner {self.corner}")

    def _vgs_at_density(self, key, slice_current, id_per_um):
        if key not in self._density_cache:
            current = np.maximum.accumulate(slice_current / self.width)
            self._density_cache[key] = (float(current[0]), float(current[-1]),
                                        np.log(np.maximum(current, 1e-30)))
        low, high, log_current = self._density_cache[key]
        if not low <= id_per_um <= high or id_per_um <= 0:
            raise LookupRangeError(f"ID/W = {id_per_um:.4g} A/um is outside {low:.3g} to "
                                   f"{high:.3g}{self._where(key)}")
        return float(np.interp(np.log(id_per_um), log_current, self.vgs))

    def _vgs_at_gm_id(self, columns, gm_id, key):
        current = columns["id"]
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 0, columns["gm"] / current, np.nan)
        if np.all(np.isnan(ratio)):
            raise LookupRangeError(f"no conducting point{self._where(key)}")
        peak = int(np.nanargmax(ratio))
        branch = np.minimum.accumulate(np.nan_to_num(ratio[peak:], nan=0.0))
        gate = self.vgs[peak:]
        low, high = float(branch[-1]), float(branch[0])
        if not low - EDGE <= gm_id <= high + EDGE:
            raise LookupRangeError(f"gm/ID = {gm_id:g} is outside {low:.3g} to {high:.3g}"
                                   f"{self._where(key)}")
        # the branch falls with VGS, so interpolate on the reversed arrays
        return float(np.interp(gm_id, branch[::-1], gate[::-1]))
