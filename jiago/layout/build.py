# ===========================================================================
# build.py
# GDS of every drawn cell
# ===========================================================================
from pathlib import Path

import gdstk

from jiago import kit, sizing
from jiago.layout.cds_sw import cds_sw
from jiago.layout.input_pair import input_pair
from jiago.layout.sc_cmfb import sc_cmfb


def write_gds(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def write_all(sizing_path, out_dir, kit_name="sky130"):
    """Draw every cell into OUT_DIR/CELL.gds; returns the written paths."""
    kit.resolve(kit_name)
    table = sizing.load(sizing_path)
    source = str(sizing_path)
    cell, _ = input_pair(sizing.input_pair(table, source=source))
    cells = [cell, cds_sw(table, source).cell, sc_cmfb(table, source).cell]
    paths = []
    for cell in cells:
        path = Path(out_dir) / f"{cell.name}.gds"
        write_gds(cell, path)
        paths.append(path)
    return paths
