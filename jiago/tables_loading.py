# ===========================================================================
# tables_loading.py
# gm/ID tables of a spec's corners and crossings
# ===========================================================================
from pathlib import Path

from jiago.lookup import Tables


def sizing_tables(design_spec, arguments):
    """The gm/ID tables of the spec's corners by name, and those of the
    crossings that only the switches are held to (ss_cold by default)."""
    folder = Path(arguments.tables)
    corner_tables = {corner.name: Tables.load(folder / f"{corner.name}.npz")
                     for corner in design_spec.corners}
    crossings = ["ss_cold"] if arguments.crossing is None else arguments.crossing
    return corner_tables, [Tables.load(folder / f"{name}.npz") for name in crossings]
