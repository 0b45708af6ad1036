# ===========================================================================
# build.py
# GDS of every drawn cell
# ===========================================================================
from pathlib import Path

import gdstk

from jiago import kit, sizing
from jiago.layout.input_pair import input_pair


def write_gds(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def write_all(sizing_path, out_dir, kit_name="sky130"):
    """Draw every cell into OUT_DIR/CELL.gds; returns the written paths."""
    kit.resolve(kit_name)
    sizes = sizing.input_pair(sizing.load(sizing_path), source=str(sizing_path))
    cell, _ = input_pair(sizes)
    path = Path(out_dir) / "input_pair.gds"
    write_gds(cell, path)
    return [path]
