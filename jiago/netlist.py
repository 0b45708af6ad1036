# ===========================================================================
# netlist.py
# Schematic netlists rendered from Jinja2 templates
# ===========================================================================
from pathlib import Path

import jinja2

from jiago import sizing

TEMPLATES = Path(__file__).resolve().parent.parent / "templates" / "netlist"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render_input_pair(sizes, source):
    template = environment().get_template("input_pair.spice.j2")
    return template.render(m1=sizes.m1, m2=sizes.m2, mt=sizes.mt, source=source)


def write_all(sizing_path, out_dir):
    """Write every cell's schematic netlist; returns the written paths."""
    sizes = sizing.input_pair(sizing.load(sizing_path), source=str(sizing_path))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / "input_pair.spice"
    path.write_text(render_input_pair(sizes, str(sizing_path)))
    return [path]
