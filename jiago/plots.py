# ===========================================================================
# plots.py
# gm/ID design charts from the tables
# ===========================================================================
from pathlib import Path

import matplotlib

# The backend is chosen before pyplot loads, so CI machines need no display.
matplotlib.use("Agg")

import numpy as np
from matplotlib import pyplot

from jiago import tables
from jiago.lookup import LookupRangeError, Tables

GM_ID_SWEEP = np.linspace(5.0, 25.0, 81)
FIGURE_SIZE = (8.0, 10.0)
RESOLUTION  = 120

# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------
PANELS = (
    ("current", "ID / W (uA/um)", "log"),
    ("gain",    "gm ro (V/V)",    "log"),
    ("ft",      "fT (GHz)",       "log"),
)


def _curve(table, device, length, vds, vsb):
    """Points of one length, leaving out gm/ID values the table cannot reach."""
    curve = {"gm_id": [], "current": [], "gain": [], "ft": []}
    reason = None
    for gm_id in GM_ID_SWEEP:
        try:
            point = table.point(device, length, vds, vsb, gm_id=float(gm_id))
        except LookupRangeError as error:
            reason = error
            continue
        curve["gm_id"].append(gm_id)
        curve["current"].append(point.id_per_um * 1e6)
        curve["gain"].append(point.gm_ro)
        curve["ft"].append(point.ft / 1e9)
    if not curve["gm_id"]:
        raise tables.TableError(
            f"{table.source}: {device} at L = {length:g} um has no point between gm/ID "
            f"{GM_ID_SWEEP[0]:g} and {GM_ID_SWEEP[-1]:g} at VDS = {vds:g} V, VSB = {vsb:g} V "
            f"({reason})")
    return curve


def _corner_curves(path, vds, vsb):
    """Curves of every device and length of one corner table."""
    table = Tables.load(path)
    return {device: {length: _curve(table, device, length, vds, vsb)
                     for length in table.lengths(device)}
            for device in table.meta["devices"]}


# ---------------------------------------------------------------------------
# Table files
# ---------------------------------------------------------------------------
def _table_paths(tables_dir, corners):
    folder = Path(tables_dir)
    if not folder.is_dir():
        raise tables.TableError(f"{folder}: tables folder not found (run `make tables`)")

    if not corners:
        found = sorted(folder.glob("*.npz"))
        if not found:
            raise tables.TableError(f"{folder}: no CORNER.npz table found (run `make tables`)")
        return {path.stem: path for path in found}

    paths = {name: folder / f"{name}.npz" for name in corners}
    for name, path in paths.items():
        if not path.is_file():
            raise tables.TableError(f"{path}: no table for corner {name!r} (run `make tables`)")
    return paths


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def _draw(curves, device, corner, vds, vsb, path):
    figure, axes = pyplot.subplots(len(PANELS), 1, sharex=True, figsize=FIGURE_SIZE)
    try:
        for length, curve in curves.items():
            for axis, (quantity, _, _) in zip(axes, PANELS):
                axis.plot(curve["gm_id"], curve[quantity], label=f"L = {length:g} um")

        for axis, (_, label, scale) in zip(axes, PANELS):
            axis.set_yscale(scale)
            axis.set_ylabel(label)
            axis.grid(True, which="both", alpha=0.3)
        axes[-1].set_xlabel("gm/ID (1/V)")
        axes[-1].set_xlim(GM_ID_SWEEP[0], GM_ID_SWEEP[-1])

        handles, labels = axes[0].get_legend_handles_labels()
        figure.legend(handles, labels, loc="center right", title="Length")
        figure.suptitle(f"{device}, corner {corner}, |VDS| = {vds:g} V, |VSB| = {vsb:g} V")
        figure.subplots_adjust(left=0.1, right=0.8, bottom=0.06, top=0.95, hspace=0.08)
        figure.savefig(path, dpi=RESOLUTION)
    finally:
        pyplot.close(figure)


def plot_gmid(tables_dir, out_dir, corners=(), vds=0.9, vsb=0.0):
    """Draw gmid_CORNER_DEVICE.png for every device of every corner."""
    paths = _table_paths(tables_dir, corners)

    # Every curve is computed before the first file is written, so a bad table
    # or an empty curve leaves the output folder untouched.
    charts = {corner: _corner_curves(path, vds, vsb) for corner, path in paths.items()}

    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, devices in charts.items():
        for device, curves in devices.items():
            path = out / f"gmid_{corner}_{device}.png"
            _draw(curves, device, corner, vds, vsb, path)
            written.append(path)
    return written
